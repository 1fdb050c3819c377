Design review
=============

The plan was reviewed before any circuit work by reading and hand calculation, with
no simulation. Each reviewer had only the requirements and the plan, and was asked to
break it with concrete cases: headroom, range, stability and start-up at the worst
corner, the control sequences, and the CPU time of the longest run. The findings and
their fixes are below, with the test or run that covers each. A second reading of the
plan (S1) was checked by simulation on the first circuit. The changes that the first
circuit made to the plan (architecture_changes.rst) were reviewed the same way, by one
reviewer given only the specification and the changed plan (C1 to C3). The first
circuit itself was then read and simulated at the three corners, at six crossings and
with a few mismatch samples at each corner (V1 to V3). The threshold driver that the
crossings led to (sdm_ota3) was reviewed by one more reviewer, given only the
specification and the changed plan, who checked it with small decks of its own (W1,
W2). The drawn core, the model, the capture logic and the tester's procedure were read
and simulated at the review that followed them (T1 to T8). The period dither and the odd
and even counts that T1 and the changed plan's P3 led to were reviewed by one more
reviewer, given only the specification, the plan and the changed plan, who checked them by
hand and with small decks and scripts of its own (D1 to D9). The project with the dither, the
odd and even counts and the repairs T2 to T8 was read and simulated again (G1 to G6), with
CI's cost, the count's error on transistor edges and the model's timeline among its runs.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Offset at typical. OTA1's three mirrors each carry about 8 uA against
       I_B = 4 uA. Area-matched to 0.14 % they give 1.41 mV of sigma alone, so
       \|mean\| + 3 sigma lands at 5.6 to 5.8 mV and about a third of 40-sample
       seed sets miss 6 mV.
     - OTA1's mirrors and pair A's half tails swap roles once per period on a
       divide-by-two of vo, so each mismatch cancels over a pair of periods.
       Budget 2.8 mV.
     - Row offset (bench ``offset``, 40 samples, on the schematic until the
       core is drawn). Bench ``otaint`` prints the offset in each swap phase and
       over a pair of periods, and the project row ``ota1_pair_offset`` holds the
       pair mean within 3 mV over five mismatch samples.
   * - R2
     - serious
     - Idle frequency at slow_cold. Area-matched mirrors put 1 to 8 pF of gate on
       the loop, t_d becomes 120 to 190 ns and f falls to 0.60 to 0.71 MHz.
     - Small swapped mirrors (0.5 to 1 % each). t_d budgeted per corner.
     - Row idle_freq at every corner. Bench ``idle`` prints t_d (``td_ns``,
       ``td_max_ns``), and the project row ``loop_delay`` holds it under 50 ns at
       every corner.
   * - R3
     - serious
     - First full period at slow_cold. Area-matched half tails put 5 to 19 pF on
       a gate line that iref recharges at each enable, so the first period ends
       at 3.8 to 6.9 us.
     - Small swapped tails. The start-up budget counts gate-line and vmid
       capacitance and t_d (3.6 us at slow_cold).
     - Row first_period at every corner. Bench ``startup`` also prints the bias
       settling time and the first edge.
   * - R4
     - serious
     - With en low, I2 = 0 leaves vo at vmid and the squarer unbiased, so dout and
       the stdcell input float and enable can give a spurious first edge.
     - Squarer output pulled low and the dvdd stage gated by en, so dout is 0
       while disabled. first_period runs to the second rising edge after en.
     - Project rows ``dout_disabled`` (bench ``startup``, dout before the first
       enable) and ``outbuf_disabled`` (bench ``outbuf``, dout with en low while vo
       switches), at every corner.
   * - R5
     - serious
     - Test modes with 20 pF and 1 MOhm on tpin. Mode 01 sinks 38 to 45 % of I_B
       and freezes the loop, mode 10 collapses the hysteresis, mode 11 stretches
       the period. No threshold is readable while the loop runs.
     - Thresholds and swing are read with the loop frozen by a +-0.45 V input
       after five time constants, corrected for the 1 MOhm divider. Mode 01 is
       restricted (see S1). Pass limits come from the model with the load.
     - Bench ``muxread`` reads each frozen level on tpin at each corner, and the
       project row ``mux_read_error`` holds the pin within 20 mV of the node. The
       test-procedure bench and its limits come with the model (pending).
   * - R6
     - minor
     - Changing tsel from 00 to 01 while running shares 20 pF at 0 V with C_int
       and takes about 13 us to recover.
     - tsel changes only while en is low.
     - Test-procedure document and bench (pending).
   * - R7
     - minor
     - With dvdd absent the cross-coupled level shifters settle at random, so the
       IP may enable or connect vc to tpin.
     - Shifters read 0 without dvdd: one long weak pmos with its gate on dvdd
       pulls the latch to 0 once dvdd is gone, and a capacitor from the latch to
       avdd sets the power-up state.
     - Project rows ``lvlup_dvdd_removed`` and ``lvlup_dvdd_absent`` (bench
       ``lvlup``) at every corner.
   * - R8
     - minor
     - A level-down fed straight from the squarer sees 0.2 V/ns edges and skews
       dout by about 10 ns, a 4 to 6 mV mean offset.
     - Two avdd inverters before the level-down, skew at most 0.5 ns.
     - Project row ``outbuf_skew`` (bench ``outbuf``) at every corner.
   * - R9
     - minor
     - CI time: three transients per offset sample make the offset bench most
       of the simulated time.
     - One transient per sample, zero input then a +50 mV step. One sample was
       timed before the bench was settled.
     - CI wall time and bench times are recorded in the README.
   * - R10
     - minor
     - The first ramp from vss to the upper threshold at slow_cold takes 1.65 us,
       not the 1.4 us budgeted.
     - Budget corrected.
     - Row first_period.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Mode 01 puts the tester's 1 MOhm on vc. At vin = -150 mV OTA1 charges vc
       with only I_B - gA*150 mV, about 1.9 uA, which the 1 MOhm takes before vc
       reaches the upper threshold (1.9 V at 3.3 V, 2.05 V at 3.6 V). The loop
       stops and a good part looks dead.
     - Held for the plan, and worse in the first circuit: at fast_hot the loop
       also stops at -80 mV, because pair B starts to steer before OTA3
       regenerates (doc/notes/mode01_stall.rst). Mode 01 is used only from 0 to
       +150 mV, where it runs at every corner with 40 mV of margin.
     - Bench ``mode01`` runs the loop in mode 01 at 0 V with the pin load, and the
       project row ``mode01_running`` holds it running at every corner.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - minor
     - The bias bank no longer feeds the vmid generator, which is set by avdd
       through its own rppd string, so with en low vmid would keep drawing 7 to
       10 uA and the disabled IP would not draw only leakage.
     - None needed. The finding held for the changed plan as written, which did
       not say that sdm_vmid opens its string and pulls its follower gates off
       with en low. The text now says so.
     - Project row ``disabled_current`` (bench ``startup``, current from both
       supplies before the first enable, at most 1 uA at every corner). The run
       at fast_hot gave 0.013 uA.
   * - C2
     - minor
     - With en low the squarer's tail starves and, if nothing holds its output,
       the first avdd inverter and the phase divider's clock could rest near
       avdd/2 and draw tens of uA.
     - None needed. sdm_outbuf pulls the squarer output low with en_ab. The
       changed plan now says so.
     - Project rows ``disabled_current`` and ``outbuf_disabled``.
   * - C3
     - minor
     - With t_d of 9 to 15 ns the idle frequency was estimated by hand at about
       1.4 MHz at the ff, -40 C crossing, 3 % under the 1.5 MHz limit before
       wiring capacitance. The planned frequency budget (1.00, 0.83, 1.15 MHz) no longer
       matches the circuit (1.06, 0.93, 1.24 MHz at typical, slow_cold and
       fast_hot).
     - None needed. One idle run at the ff, -40 C crossing (``signoff sim ...
       idle --corner fast_hot --at temp=-40``, with the harness shunt at 1e10,
       see doc/notes/bench_convergence.rst) gave 1.24 MHz, because the loop
       delay barely changes with temperature. The hand estimate was high.
     - That single run. The crossings make target stays pending
       (``crossings``).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - Idle frequency under mismatch. Four samples gave 0.87 to 1.17 MHz at
       typical (about 13 % sigma), and mean -+ 3 sigma left the 0.6 to 1.5 MHz
       window at slow_cold and fast_hot, because I3 (and I2) are set by small
       devices in sdm_ota and by the bias bank's 1/4 um units.
     - The current-setting chain and output mirrors of sdm_ota and the bank's
       units were made larger at a lower gm/ID (doc/notes/idle_freq_mismatch.rst).
       The hand estimate of sigma(f) fell from 9.8 % to 2.9 %, and 10 samples gave
       3.0 to 3.9 % on the schematic.
     - Project row ``idle_freq_mismatch`` (bench ``idle``, 10 samples at slow_cold
       and fast_hot, mean -+ 3 sigma within 0.6 to 1.5 MHz). Row ``loop_delay``
       holds the loop delay that the larger devices add.
   * - V2
     - minor
     - vmid moves by -29 and +39 mV at each vo edge at typical, because R0's
       current steps with vo some nanoseconds before R1's steps with vx. The
       changed plan said "under about 10 mV".
     - The idle bench prints the peak deviation (``vmid_peak_mv``). The vmid
       capacitor went from 5 to 10 pF, which took the spike from 40 to 27 mV at
       typical, and the degenerated threshold driver (W1, W2) brought it to 19 to
       20 mV at the three corners. The changed plan states the measured figure.
     - Figure ``idle.vmid_peak_mv`` at every corner in the sign-off run (printed,
       no row).
   * - V3
     - minor
     - With DEM the duty alternates by 4.0 to 4.7 pp from period to period in one
       mismatch sample, so only the mean over a pair of periods is right. A timer
       that counts an odd number of periods reads up to 2 pp/N wrong.
     - Every duty, frequency and offset figure is taken over whole pairs of
       periods (``whole_periods`` refuses an odd count). The capture logic and the
       tester procedure must count whole pairs, and the datasheet must say so.
     - tests/test_dutycycle.py (``test_even_count_only``). rtl/sdm_capture.sv
       counts 2*pairs periods, so an odd count cannot be set, and the row
       logic_bench compares it with the model's timer count on edges whose duty
       alternates by 2 pp. The planted fault capture_odd_count (a window one
       period short) fails that row. The tester procedure counts 256 periods
       (doc/test_procedure.rst) and the datasheet says why.

Review of the threshold driver
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious for the model
     - With the degenerated OTA3 the loop trips where its gain falls to 1, not at
       the static thresholds -+ I3*R1. At zero input vo crosses vmid at 95 to 98 %
       of the static hysteresis, so a model that ramps between the static
       thresholds and adds 4*t_d was 6 % (typical) and 7 % (fast_hot) slow on the
       review's decks, outside the 5 % model_freq row. At x = 0.8 the effective
       span shrinks to 87 %, so it also moves with input. The duty is not
       affected, because charge balance sets it.
     - The model takes its effective thresholds from a run of OTA2, OTA3 and R0,
       R1 with vc ramped at each corner's slope I_B*(1 -+ x)/C_int, and defines
       t_d from that point. The tester's static mode 10 readings are not used to
       predict the frequency. Recorded in architecture_changes.rst.
     - Row model_freq at every corner, and model_duty at -150, 0 and +150 mV. The
       model bench takes each trip level and delay from vc ramped at the model's
       own slopes at -200, 0 and +200 mV (model/blocks.py), and agrees with the
       transistors within 0.6 % and 0.08 pp at the three corners
       (doc/notes/model_trip_levels.rst).
   * - W2
     - minor
     - The changed plan claimed a loop gain above 2 from vo = vmid - 0.3 V on.
       The review's decks give 0.08 to 1.12 there, and the gain reaches 1 only at
       0.23 to 0.31 V from vmid. The stall argument still holds, because pair B has
       steered at most 2.8 % of its tail at that point.
     - The changed plan now states the margin as pair B's steered fraction where
       the loop gain reaches 1.
     - The span bench at -+200 mV at the ss, bcs passives, 3.0 V, -40 C crossing
       (``make crossings``, doc/crossings.rst), which is the case that failed
       before the change, and the duty_span row at every corner in CI.

Review of the drawn core, the model and the procedure
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The 64 MHz count locks to the loop. With exact edges, 256 periods at zero
       input read up to 1.06 pp high or low when the idle period is a whole number
       of timer cycles, and the error drifts with temperature and supply as the
       period does.
     - A 9-bit LFSR (sdm_dither) steps R1 once per pair of periods over 5 % in 32
       levels (architecture_changes.rst, Period dither). The model carries the
       dither, with its code sequence and levels from a block run of the circuit.
     - Project row ``timer_error`` (bench ``model``, every corner): worst rms error
       of the 256-period count over idle periods from 43 to 107 timer cycles in
       0.01-cycle steps, 256 clock phases and window starts each, at most 0.1 pp.
       The bench prints the same sweep without the dither
       (``timer_error_undithered_pp``, 1.16 pp). Rows ``dither_distinct``,
       ``dither_spread`` and ``dither_reset`` on the dither's own bench, and the
       planted fault ``dither_locked_tap``. The tester's guard band is three times
       the figure (model/procedure.py).
   * - T2
     - minor
     - With tsel = 10 on a running loop the pin's 20 pF on vx removes the
       hysteresis, and the datasheet did not say so.
     - The test procedure and the datasheet state that modes 10 and 11 are read
       only with the loop frozen, with the measured behaviour of a running loop.
     - doc/test_procedure.rst and doc/datasheet.rst, with the runs named there.
   * - T3
     - minor
     - The README and the datasheet gave two input common-mode ranges.
     - One range, the measured one, in both.
     - README (Ports) and doc/datasheet.rst.
   * - T4
     - minor
     - The model read the frequency fast by 0.4 to 1.55 %, and the bench compared
       it at 0 V only.
     - The bench compares the frequency at 0 and -+150 mV and ``freq_err_pct`` is
       the worst of the three. The ramps' own mean current is now measured in the
       trip run (``ramp_efficiency``), which moved the duty, not the frequency.
       The remaining 1.0 to 1.9 % is not explained (doc/notes/model_frequency.rst).
     - Row model_freq at every corner, on the worst of the three inputs.
   * - T5
     - minor
     - The two ``tool:`` rows kept core.toml OPEN.
     - The rule script runs as a command bench with no cell and a no_corners
       reason in signoff/sdm.toml, and its two rows moved there.
     - Rows ``lub_max`` and ``wide_metal_space`` in signoff/sdm.toml.
   * - T6
     - minor
     - The procedure's mode 01 read 3 periods against a limit of 2, failed_steps
       counted readings, and the document gave a wrong count window and run length.
     - Mode 01 counts long enough for twice its limit, failed_steps counts steps and
       the bench names the failed ones, and the document is made true.
     - Row ``procedure_steps`` and tests/test_procedure_post.py.
   * - T7
     - minor
     - A glitch across a clock edge counts as a period, and a frozen loop strobes a
       window with the stall inside it.
     - A ``stall`` flag after 1024 cycles without a rise; the window that holds the
       stall is never strobed valid. The README says what a glitch does.
     - Row ``logic_bench`` with the stuck-high and stuck-low cases, and
       ``logic_reset``.
   * - T8
     - minor
     - 50 mV at 100 kHz on avdd moves a pair's duty by 0.73 pp peak, with no
       supply-rejection figure.
     - A ripple bench and a DC figure in the datasheet.
     - Project row ``supply_ripple`` (peak at most 10 mV, every corner).

Review of the period dither and the odd and even counts
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious for the bridge range
     - The switched segment sits at the vmid end of R1, inside the quarter that a
       bridge-range tap would keep, so the dither would be 20 % there and every
       charge term four times larger. A tap that leaves the segment out would leave
       the bridge range undithered.
     - None yet: the bridge range is not built. When it is, the segment must be
       split across the tap so the step is 5 % of the active R1 in both ranges.
     - Open until the bridge range is built.
   * - D2
     - serious
     - The INL bench's windows at -+200 mV hold one pair, and each level meets
       other codes, so the charge term bends the transfer by up to 0.34 % of span.
       The first run with the dither read 0.23 % against 0.087 % before.
     - The benches that read a DC duty (inl, offset, span) take the charge term out
       of each window from vc itself (dc.steady_duty), so the figure is that of a
       long window wherever the codes fall.
     - Row duty_inl, and tests/test_dutycycle.py (a threshold step taken out, known
       answer).
   * - D3
     - minor
     - The changed plan's charge term used the change of the gap for one threshold
       and one step for an 8-period window.
     - Restated with one threshold's change over the window's shifts.
     - architecture_changes.rst.
   * - D4
     - minor
     - A runt edge of ph, or avdd ramping up with en already high, can leave the
       register at all zeros, where it stays until en goes low, and the lock returns.
     - First left without escape logic, with en low asked for at power-up. Reopened
       as G2 and fixed there.
     - Row ``dither_zero_escape`` (see G2).
   * - D5
     - minor
     - The frozen test modes read the thresholds at the reset code or one shift
       after it, not at the mean code, 5.5 mV apart on the gap.
     - The procedure freezes the loop right after enable, so the codes are fixed,
       and the limits' 5 % tolerance holds them.
     - Row ``procedure_steps`` at every corner; doc/test_procedure.rst.
   * - D6
     - minor
     - In mode 01 the tester's load stretches the period; at -150 mV it passes the
       stall limit.
     - Mode 01 is used only from 0 to +150 mV, and the tester counts dout itself,
       not through the capture, so its stall flag plays no part there.
     - doc/test_procedure.rst; row ``mode01_running``.
   * - D7
     - minor
     - The dither adds 128 MOSFETs to about 220, and CI time was not re-budgeted.
     - The idle bench went from 48 s to 72 s; the CI run's wall time is recorded
       in the README.
     - README, CI time.
   * - D8
     - minor
     - The register adds about 70 to 100 fF to ph, which drives OTA1's swaps.
     - No buffer: the phase divider's 4x output stage takes it, and the swap
       charge shows in the offset.
     - Rows offset, offset_extremes and ota1_pair_offset.
   * - D9
     - minor
     - A one-pair offset between the model's codes and the transistors' costs up
       to 1.6 % of frequency agreement.
     - The model bench counts dout's rises from enable in the transistor run and
       starts the model's window on the same rise (``window_rise_*``). The trip
       run's levels are taken back to the reset code by the same count, and two
       ramps at one input on different codes agree after it.
     - Row model_freq and model_duty at every corner.

Review of the period dither and the model's timeline
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - CI took 18,823 CPU-seconds, about 2.6 hours on a 2-core machine. Every
       whole-loop deck capped the step at 1 ns, and a larger cap stopped with
       "timestep too small" at node iref_src.
     - The named node was not the cause. The kit's OSDI models have no Newton
       limiting and ngspice retries a failed step from the failed iterate, so a step
       that leaps into an edge of vo ends the run. Two probes on exp(+-30 (vo - vmid))
       hold the step short while vo moves, under a 5 ns cap
       (doc/notes/step_control.rst, with the settings tried and a before-and-after
       table). The offset bench's windows were shortened from 20 to 16 us, the
       idle_freq_mismatch row takes its samples from the offset bench's zero-input
       window, and mode01_running takes its count from the procedure bench.
     - CPU time printed by .ci/run; per-bench cost in the README's CI section
       (benches/costs.py on the run folder).
   * - G2
     - serious
     - The LFSR cannot leave all zeros: power-up with en high or a runt edge of ph
       leaves the count's lock in place.
     - An AOI gate forces a 1 into the feedback while every stage holds 0 (18
       MOSFETs); the sequence from the reset state is unchanged.
     - Row ``dither_zero_escape`` (bench dither_zero, .ic at all zeros, every
       corner) and the planted fault dither_no_escape.
   * - G3
     - minor
     - The model's first rise came 0.48 us after enable against the transistors'
       2.03 us, so a record in time meets other dither codes.
     - The model starts vc at vss and runs the first ramp with OTA1's current from a
       start block run (doc/notes/model_start.rst). The first rises now agree within
       7 to 9 ns, the output buffer's delay, which the model leaves out.
     - Figures first_rise_model_us, first_rise_loop_us and first_rise_err_ns of the
       model bench at every corner.
   * - G4
     - minor
     - The model read the frequency 0.7 to 1.9 % fast.
     - OTA1 settles within 50 ns of a swap, inside the trip tables, so that was not the
       term. The bench compared eight model periods with four transistor periods, and a
       free vc turns later than a forced one. The model now counts the same four
       periods and carries a late charge and a turn charge for each turn, measured with
       vc free in a block run (doc/notes/model_frequency.rst, three attempts).
     - Project row ``model_freq_fine`` (1 %) beside the 5 % row, at every corner.
   * - G5
     - minor
     - The datasheet's block diagram had no dither.
     - The datasheet shows the README's diagram.
     - doc/datasheet.rst.
   * - G6
     - minor
     - The guard band of the 256-period offset screen left 78 overkills in 500
       parts of the population with four times the offset sigma.
     - The tester counts 1024 periods; the count's error levels off past about 512
       periods because the dither's 1022-period cycle then meets the clock at the
       same phases.
     - doc/procedure_results.rst (escapes and overkill at 256 and 1024 periods);
       doc/test_procedure.rst.
