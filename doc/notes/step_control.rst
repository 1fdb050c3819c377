Step control of the whole-loop runs
===================================

What failed
-----------

Every whole-loop deck capped the transient step at 1 ns, and ngspice took one step per
nanosecond: the idle bench at typical took 12,671 accepted and 888 rejected time points and
34,439 Newton iterations for its 11 us, 75 s of CPU. With a cap of 2, 3, 5 or 20 ns the same
run stopped with "timestep too small" at 5.97, 9.31, 9.28 and 2.60 us, naming node iref_src.
The two runs whose nodes were saved up to the failure (5 ns and 20 ns) both stopped while vo
and the squarer's output were switching. So the cost of CI was set by a cap that a
convergence failure held down.

Cause
-----

The named node is not the cause. ngspice names the first node, in netlist order, that failed
its convergence test in the last Newton iteration, and iref_src is the first node of the
whole-loop decks whose voltage moves (the dither bench names en_a for the same reason). By the
time the step has been cut to 2.5e-20 s, every node of the circuit moves between iterations.
The last time point of a failed run took about 1,250 iterations: ngspice cut the step by 8
twelve times and gave each try about 100 iterations, and none converged, although a Newton
iteration that starts from a converged solution converges at once when the step is that
short. What the retries start from is the problem:

* The kit's device models run as compiled Verilog-A (OSDI). Their descriptors, read from
  psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi and mosvar.osdi on this machine, declare no
  limiting function and no state, so nothing limits a junction's or a channel's voltage
  from one Newton iteration to the next as SPICE's own MOSFET models do.
* ngspice evaluates an OSDI device at the previous Newton iterate (its OSDI interface and
  Newton loop, as read in ngspice's source), and after a failed try that is the failed
  iterate, not the last accepted solution.

So one step that leaps into an edge of vo, where the Schmitt loop, the squarer, the phase
divider and the dither register all switch within nanoseconds, can let Newton overshoot (for
example into a forward-biased junction, whose current grows exponentially), and every shorter
retry starts from there. The truncation-error
control does not prevent the leap: the regeneration grows out of a ramp whose curvature is
small, and ngspice's charge tolerance (chgtol, 1e-14 C) is about the charge that a unit
inverter's output moves (a few femtofarads over 3.3 V), so the fast nodes hardly count. The 1 ns cap worked because a 1 ns step never carries Newton far
from where it starts.

Neither the fixture nor the IP is at fault. The reference (5 uA, 100 MOhm, pmos clamp)
stays, and no circuit was changed for this.

What was tried
--------------

Each run is the idle bench at typical on the circuit of the dither's review (the decks
copied from a signoff run folder and run alone, one thread), with the figures from
benches/post.py. CPU times were taken with up to eight runs at once, so they are good to
about 10 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
     - Accepted, rejected points
     - Iterations
     - freq_mhz, duty_pct
   * - 1 ns cap (before)
     - ran
     - 12,671, 888
     - 34,439
     - 1.04335, 50.0283
   * - 0.5 ns cap (reference)
     - ran
     - 23,522, 807
     - 56,906
     - 1.04306, 50.0272
   * - 1 ns cap, KLU
     - ran, 14 % less CPU
     - 12,670, 891
     - 34,442
     - 1.04335, 50.0282
   * - 1 ns cap, reltol 5e-4
     - ran
     - 11,775, 414
     - 30,878
     - 1.04334, 50.0307
   * - 1.5 ns cap, KLU
     - ran
     - 9,078, 893
     - 27,909
     - 1.04385, 50.0296
   * - 2, 3, 5, 20 ns cap
     - stopped at 5.97, 9.31, 9.28, 2.60 us
     -
     -
     -
   * - 5 ns cap with 2 pF on iref_src, and 20 pF on the bias line as well
     - stopped at 3.43 and 7.90 us
     -
     -
     -
   * - 5 ns cap, no rshunt, KLU, trapezoidal, gmin 1e-15 or vntol 1e-5
     - stopped between 2.60 and 4.05 us
     -
     -
     -
   * - 5, 10, 20 ns cap, trtol 3
     - ran
     - 5,041 to 3,760, 1,434 to 1,594
     - 21,059 to 19,205
     - 1.0478 to 1.0464, 50.040 to 50.037
   * - 20 ns cap, chgtol 1e-15 (so that the step control sees the fast nodes)
     - ran here, stopped in span (slow_cold) and mode01 (slow_cold, fast_hot)
     - 4,983, 2,124
     - 23,960
     - 1.04505, 50.0314
   * - 20 ns cap, chgtol 1e-16
     - ran
     - 7,667, 3,225
     - 34,240
     - 1.04442, 50.0301
   * - a 250 MHz square-wave source (XSPICE square) whose breakpoints cap the step only
       while vc is within 50 mV of vx
     - ran
     - 15,330, 2,216
     - 47,712
     - 1.04319, 50.0280
   * - 20 ns cap, vo copied onto 1 nF
     - stopped at 3.05 us
     -
     -
     -
   * - 20 ns cap, exp(+-30 (vo - vmid)) onto 1 nF
     - ran here, stopped in mode01 at fast_hot at 15.7 us (also with 40 and 60)
     - 4,042, 1,336
     - 20,206
     - 1.04362, 50.0270
   * - 5 ns cap, exp(+-30 (vo - vmid)) onto 1 nF
     - ran, and in mode01 at fast_hot
     - 5,150, 1,174
     - 20,284
     - 1.04373, 50.0271

Looser step control (trtol) ran but moved the frequency by 0.3 to 0.4 % and the duty by 0.01
pp, because the regeneration was taken in a few long steps. Telling the step control about
the fast nodes through chgtol made it resolve every digital edge in picoseconds, which cost as
much as the cap, and still left runs that stopped.

Fix
---

The step is held short where vo moves and long where it rests. Two probes in
benches/fixture.sp copy exp(+30 (vo - vmid)) and exp(-30 (vo - vmid)) onto 1 nF each, through
behavioural current sources into 1 mOhm, so they load no node of the modulator. Their charge
grows by a factor e^(30 dV) over a step in which vo moves by dV, and the truncation-error
control keeps that factor near 1.3, so vo moves by a few millivolts a step from the moment it
leaves a rail until it settles on the other one, with the squarer, the phase divider and the
dither register switching inside that stretch. On the ramps vo rests at a rail, the probes
are flat, and the step grows to the deck's cap of 5 ns. The cap stays because a run that
approaches a threshold very slowly (mode 01 at fast_hot, vc loaded by the tester's pin)
stopped with 20 ns.

The probes need the Sparse solver. With KLU the frozen loop of muxread stopped at typical
at 0.49 us, where the squarer's output chain passes its threshold slowly during start-up,
and the same deck with Sparse ran through.

Edges stay resolved because the probes hold vo to a few millivolts a step through every
edge of dout, and dout's edge times are read by interpolation between those points.

Before and after
----------------

The tables below were made on one tree, the project at commit 8bcb67b with the dither's
all-zero escape in spice/sdm_dither.sp, with ``signoff sim`` of each bench at each of its
row's corners: before, every whole-loop deck as it was (1 ns cap, no probes); after, the
probes and the 5 ns cap. Both used Sparse. Up to eight runs shared the machine, so the CPU
times are good to about 20 %. Rows on block benches (otaint, outbuf, lvlup, phase, dither,
dither_zero, leak, and the core configuration) kept their decks and are not in them. The
tenth of the margin is a tenth of the distance from the figure before to its nearer limit;
every change of a row's figure stays within it.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
     - Change
     - Tenth of the margin
   * - idle_freq
     - typical
     - 1.043 MHz
     - 1.044
     - +0.00038
     - 0.0443
   * - idle_freq
     - slow_cold
     - 0.8696 MHz
     - 0.8698
     - +0.000178
     - 0.027
   * - idle_freq
     - fast_hot
     - 1.287 MHz
     - 1.288
     - +0.00072
     - 0.0213
   * - loop_delay
     - typical
     - 18.21 ns
     - 18.2
     - -0.0083
     - 3.18
   * - loop_delay
     - slow_cold
     - 13.77 ns
     - 13.37
     - -0.408
     - 3.62
   * - loop_delay
     - fast_hot
     - 18.84 ns
     - 18.84
     - -0.0029
     - 3.12
   * - first_period
     - typical
     - 3.09 us
     - 3.089
     - -0.00047
     - 0.191
   * - first_period
     - slow_cold
     - 3.361 us
     - 3.36
     - -0.00037
     - 0.164
   * - first_period
     - fast_hot
     - 2.779 us
     - 2.778
     - -0.0005
     - 0.222
   * - dout_disabled
     - typical
     - 0.2481 mV
     - 0.5036
     - +0.255
     - 0.975
   * - dout_disabled
     - slow_cold
     - 0.00726 mV
     - 0.03699
     - +0.0297
     - 0.999
   * - dout_disabled
     - fast_hot
     - 0.5954 mV
     - 0.741
     - +0.146
     - 0.94
   * - disabled_current
     - typical
     - 0.1749 uA
     - 0.1748
     - -0.00012
     - 0.0825
   * - disabled_current
     - slow_cold
     - 0.1312 uA
     - 0.1311
     - -7.5e-05
     - 0.0869
   * - disabled_current
     - fast_hot
     - 0.325 uA
     - 0.3248
     - -0.000172
     - 0.0675
   * - supply_current
     - typical
     - 93.21 uA
     - 93.2
     - -0.0037
     - 2.68
   * - duty_inl
     - typical
     - 0.08389 % of span
     - 0.08437
     - +0.000479
     - 0.0416
   * - modulation
     - typical
     - 0.358 pp
     - 0.359
     - +0.00105
     - 0.0642
   * - duty_span
     - typical
     - 68.5 pp
     - 68.5
     - +0.0016
     - 1.85
   * - duty_span
     - slow_cold
     - 65.73 pp
     - 65.73
     - +0.0004
     - 1.57
   * - duty_span
     - fast_hot
     - 71.96 pp
     - 71.96
     - +0.0023
     - 2.2
   * - overrange_recovery
     - typical
     - 3.124 us
     - 3.124
     - -0.00058
     - 0.188
   * - overrange_recovery
     - slow_cold
     - 3.467 us
     - 3.467
     - -0.0004
     - 0.153
   * - overrange_recovery
     - fast_hot
     - 2.771 us
     - 2.77
     - -0.0007
     - 0.223
   * - supply_ripple
     - typical
     - 4.694 mV
     - 4.692
     - -0.00207
     - 0.531
   * - supply_ripple
     - slow_cold
     - 4.84 mV
     - 4.82
     - -0.0192
     - 0.516
   * - supply_ripple
     - fast_hot
     - 4.403 mV
     - 4.403
     - +9e-05
     - 0.56
   * - mux_read_error
     - typical
     - 6.36 mV
     - 6.36
     - +0
     - 1.36
   * - mux_read_error
     - slow_cold
     - 9.15 mV
     - stopped
     -
     - 1.08
   * - mux_read_error
     - fast_hot
     - 5.48 mV
     - 5.48
     - +0
     - 1.45
   * - mode01_running
     - typical
     - 7 
     - 7
     - +0
     - 0.5
   * - mode01_running
     - slow_cold
     - 7 
     - 7
     - +0
     - 0.5
   * - mode01_running
     - fast_hot
     - 9 
     - 9
     - +0
     - 0.7
   * - procedure_steps
     - typical
     - 0 
     - stopped
     -
     - 0
   * - procedure_steps
     - slow_cold
     - 0 
     - 0
     - +0
     - 0
   * - procedure_steps
     - fast_hot
     - 0 
     - 0
     - +0
     - 0
   * - model_freq
     - typical
     - 1.076 %
     - 1.025
     - -0.0508
     - 0.392
   * - model_freq
     - slow_cold
     - 1.077 %
     - 1.056
     - -0.0209
     - 0.392
   * - model_freq
     - fast_hot
     - 1.863 %
     - 1.813
     - -0.0504
     - 0.314
   * - model_duty
     - typical
     - 0.07246 pp
     - 0.07425
     - +0.00179
     - 0.0928
   * - model_duty
     - slow_cold
     - 0.04471 pp
     - 0.04312
     - -0.00158
     - 0.0955
   * - model_duty
     - fast_hot
     - 0.08331 pp
     - 0.08301
     - -0.0003
     - 0.0917
   * - timer_error
     - typical
     - 0.08621 pp
     - 0.08621
     - +0
     - 0.00138
   * - timer_error
     - slow_cold
     - 0.08632 pp
     - 0.08632
     - +0
     - 0.00137
   * - timer_error
     - fast_hot
     - 0.09045 pp
     - 0.09045
     - +0
     - 0.000955
   * - model_sndr
     - typical
     - 48.97 dB
     - 48.97
     - +0
     - 0.397
   * - model_sndr
     - slow_cold
     - 47.94 dB
     - 47.94
     - +0
     - 0.294
   * - model_sndr
     - fast_hot
     - 48.96 dB
     - 48.96
     - +0
     - 0.396

The offset row's first eight samples at typical (sample k is the same draw in both runs):

.. list-table::
   :header-rows: 1

   * - Sample
     - Before (mV)
     - After (mV)
     - Change (mV)
   * - 1
     - -1.0184
     - -1.0223
     - -0.0039
   * - 2
     - +0.2093
     - +0.2001
     - -0.0092
   * - 3
     - +0.3727
     - +0.3655
     - -0.0072
   * - 4
     - -1.8964
     - -1.9065
     - -0.0102
   * - 5
     - +0.5401
     - +0.5341
     - -0.0060
   * - 6
     - -0.1896
     - -0.1955
     - -0.0059
   * - 7
     - +0.4800
     - +0.4708
     - -0.0092
   * - 8
     - -0.3948
     - -0.4011
     - -0.0063

Two runs stopped with the probes and the 5 ns cap: the procedure bench at typical, at the
restart into mode 11 (vo on the loaded pin, 0.16 us after en, while the squarer's input sat
within 15 mV of its threshold), and the muxread bench at slow_cold in a stretch where nothing
switched. So the procedure bench keeps the 1 ns cap without the probes (it sets
step_control=0), and the rows that muxread and mode01 held are read from the procedure
bench (``mux_read_error``, ``mode01_running``), whose mode 01 and frozen states repeat
theirs. Every other whole-loop run of CI runs with the probes, and all of them ran through
in the CI run at commit ba4074d (40 of 40 rows, 5 of 5 faults).

CPU seconds of each bench's runs, before and after:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Before (CPU s)
     - After (CPU s)
     - Note
   * - idle
     - 3
     - 264
     - 203
     -
   * - startup
     - 3
     - 170
     - 109
     -
   * - span
     - 3
     - 481
     - 281
     -
   * - supply
     - 1
     - 74
     - 59
     -
   * - inl
     - 1
     - 521
     - 388
     -
   * - sine
     - 1
     - 786
     - 559
     -
   * - overrange
     - 3
     - 309
     - 195
     -
   * - ripple
     - 3
     - 870
     - 629
     -
   * - muxread
     - 3
     - 732
     - 284
     - after: slow_cold stopped
   * - mode01
     - 3
     - 1427
     - 500
     -
   * - procedure
     - 3
     - 2180
     - 815
     - after: typical stopped at 56.7 us
   * - model
     - 3
     - 1177
     - 957
     - block runs unchanged, 1 ns
