sdm: self-clocked OTA-C sigma-delta modulator
=============================================

sdm turns a ±200 mV differential input into a square wave on dout whose duty cycle is the
period-mean input. It makes its own clock of about 1 MHz, needs no clock tree, and drives one
input of a 1.2 V standard cell, where a 64 MHz timer counts its high time and period. It runs from
a 3.3 V analog supply and a 1.2 V core supply on IHP SG13G2. A production tester screens it
through its pins and one analog test pin. The untrimmed input-referred offset is below 6 mV.

The modulator is a Schmitt-trigger relaxation loop that is also a first-order sigma-delta loop.
OTA1 integrates the input against the fed-back output onto C_int. OTA2 compares the integrator
node vc with the threshold node vx and drives R0, which sets vo. OTA3 follows vo and drives R1,
which holds vx at vmid ± I3·R1. The duty cycle is D = 1/2 + gA·vin/(2·I_B), where gA is the
transconductance of OTA1's degenerated input pair and I_B the tail of its fully switching
feedback pair. OTA1's mirrors and half tails swap roles once per period, so their mismatch cancels
over every pair of periods. A segment of R1 is switched by a 9-bit LFSR (sdm_dither) that the
phase steps once per pair of periods, which dithers the period over 5 % (Counting dout).

::

   inp ──1k──┐                                   ┌── R0 ── vmid
   inn ──1k──┤ pair A ┐                          │
             │        ├ OTA1 ── vc ──┬── (+) OTA2 ┴─ vo ──┬── outbuf ──┬── dout (dvdd, 0 while en low)
   vmid ─────┤ pair B ┘  │ │         │   (−)              │            │
   vo ───────┘     C_int │ phase   clamp  │               │            └── phase (÷2) ── OTA1 swaps
                   to vss│        (en=0)  vx ── R1 ── r1m ── dither segment ── vmid      │
                                          └──── OTA3 (− vo, + vmid)    └── 9-bit LFSR ◄──┘ (once a pair)
   iref ── bias bank ── OTA1, OTA2, OTA3, outbuf         avdd/2 ── vmid generator ── vmid
   en, tsel1, tsel0 (dvdd) ── level-up ── decode ── T-switches from vc, vx, vo ── tpin

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - core supply for dout and the control inputs
   * - vss
     - ground
     - 0 V
     - common ground
   * - inp, inn
     - input
     - avdd
     - differential input, ±200 mV full scale
   * - iref
     - input
     - avdd
     - 5 µA reference current sunk into the bias bank
   * - en
     - input
     - dvdd
     - enable, high active
   * - tsel1, tsel0
     - input
     - dvdd
     - test select: 00 off, 01 vc, 10 vx, 11 vo
   * - tpin
     - analog
     - avdd
     - test pin
   * - dout
     - output
     - dvdd
     - duty-cycle output, one sg13g2_stdcell input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - avdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - dvdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - −40 °C
     - 27 °C
     - 85 °C
   * - iref
     -
     - 5 µA
     -
   * - Input source resistance, each pin
     -
     - 1 kΩ
     -
   * - Input common mode
     - avdd/2 − 0.4 V
     - avdd/2
     - avdd/2 + 0.25 V

How the figures were made
-------------------------

The corners are typical (tt, 3.3 V, 1.2 V, 27 °C), slow_cold (ss, wcs passives, 3.0 V, 1.08 V,
−40 °C) and fast_hot (ff, bcs passives, 3.6 V, 1.32 V, 85 °C). Minimum and maximum are over
those three corners unless a row names fewer. Each figure names its run and its view:

- *CI ba4074d*: the whole ``.ci/run`` on a clean clone at commit ba4074d. Rows of the whole
  loop simulate the extracted core (sdm_core, capacitance only) with every other block as
  its schematic (view *extracted core*). Block benches simulate schematics (view *schematic*).
- *CI ba4074d, model*: the model bench in the same run, whose block runs and transistor loop
  use the extracted core as well. Its figures come from the model or from its block runs.
- *records*: ``make records``, the model alone (doc/model_records.rst).
- *procedure*: ``make procedure`` (doc/procedure_results.rst).
- *supply runs*: single ``signoff sim`` runs of the ripple bench at each corner and of the
  offset bench at typical with avdd at 3.0, 3.3 and 3.6 V, on the working tree between commits
  a613b39 and 0814529 with the period dither (spice/sdm.sp as in fe6b68c), extracted core
  (doc/notes/supply_ripple.rst).
- *mode-10 runs* and *procedure runs*: single ``signoff sim`` runs on the same tree of a 30 µs
  copy of the mode01 bench with tsel 10, and of the procedure bench (doc/test_procedure.rst).
- *offset runs*: ``signoff sim`` of the offset bench with 40 mismatch samples at typical and 8 at
  slow_cold and fast_hot, on the tree between commits 0814529 and 5d19c16, which share their circuit, decks and posts (extracted core). Sample k is the same draw at
  every corner.
- *bench runs*: single ``signoff sim`` runs of the span and overrange benches on the circuit
  of commit 003de1b, extracted core.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Run, view
   * - Idle frequency
     - 0 V input, first pairs after en
     - 0.870 MHz
     - 1.044 MHz
     - 1.288 MHz
     - CI ba4074d, extracted core
   * - Idle frequency with mismatch
     - mean ∓ 3σ of 10 samples (offset bench, zero-input window)
     - 0.807 MHz
     -
     - 1.366 MHz
     - CI ba4074d, extracted core
   * - Period dither
     - peak to peak over the 511-pair cycle
     -
     - 5.0 % of R1
     -
     - CI ba4074d, model
   * - Count error of 256 periods at 0 V
     - worst rms over idle periods of 43 to 107 timer cycles
     -
     - 0.089 pp
     - 0.089 pp, 0.1 pp (limit)
     - CI ba4074d, model
   * - Count error without the dither
     - the same sweep, dither held
     -
     - 1.14 pp
     -
     - CI ba4074d, model
   * - Duty at 0 V
     -
     -
     - 50.03 %
     -
     - CI ba4074d, extracted core
   * - Offset, \|mean\| + 3σ
     - 40 samples, typical
     -
     - 2.82 mV
     - 6 mV (limit)
     - CI ba4074d, extracted core
   * - Offset mean and σ
     - 40 samples, typical
     -
     - −0.11 mV, 0.90 mV
     -
     - CI ba4074d, extracted core
   * - Offset, \|mean\| + 3σ, extreme corners
     - 10 samples each
     -
     - 2.45 mV (slow_cold)
     - 2.58 mV (fast_hot)
     - CI ba4074d, extracted core
   * - Offset change with avdd, DC
     - 3.0 to 3.6 V, typical
     -
     - 0.35 mV/V
     -
     - supply runs
   * - Error of a pair of periods, 50 mV at 100 kHz on avdd
     - 0 V, largest over the pairs
     - 4.40 mV
     - 4.69 mV
     - 4.82 mV, 10 mV (limit)
     - CI ba4074d, extracted core
   * - Offset with 50 mV at 100 kHz on avdd
     - mean over whole ripple cycles
     - 0.003 mV
     - 0.003 mV
     - 0.20 mV
     - CI ba4074d, extracted core
   * - Duty span, −200 to +200 mV
     -
     - 65.7 pp
     - 68.5 pp
     - 72.0 pp
     - CI ba4074d, extracted core
   * - Slope at 0 V
     -
     - 0.165 %/mV
     - 0.172 %/mV
     - 0.181 %/mV
     - CI ba4074d, model
   * - Duty INL, endpoint
     - 9 inputs, typical
     -
     - 0.084 % of span
     -
     - CI ba4074d, extracted core
   * - Duty INL, endpoint
     - 81 inputs, typical
     -
     - see records
     -
     - records
   * - INL added by the mirrors' alternation
     - 40 samples, odd and even periods apart (pairs pooled)
     -
     - 0.013 % (0.058 %)
     - 0.069 % (0.33 %)
     - CI ba4074d, extracted core and model
   * - Per-period tracking of a 20 kHz, 150 mV sine
     - typical
     -
     - 0.359 pp
     -
     - CI ba4074d, extracted core
   * - First full period after en
     - 0 V input
     - 2.78 µs
     - 3.09 µs
     - 3.36 µs
     - CI ba4074d, extracted core
   * - Supply current, en high
     - avdd, dvdd and iref, typical
     -
     - 93.2 µA
     - 120 µA (limit)
     - CI ba4074d, extracted core
   * - Supply current, en low
     - avdd and dvdd
     - 0.13 µA
     - 0.17 µA
     - 0.32 µA
     - CI ba4074d, extracted core
   * - dout while en low
     -
     -
     - 0.50 mV
     - 0.74 mV
     - CI ba4074d, extracted core
   * - Loop delay, threshold crossing to turn of vc
     - mean, 0 V
     - 12.5 ns
     - 14.5 ns
     - 15.1 ns
     - CI ba4074d, extracted core
   * - Thresholds vx − vmid
     - frozen, no pin load, dither at its reset code
     - ±226 to ±236 mV
     - +245, −254 mV
     - ±262 to ±271 mV
     - CI ba4074d, model
   * - Swing vo − vmid
     - frozen, no pin load
     - ±463 to ±477 mV
     - +503, −512 mV
     - ±541 to ±544 mV
     - CI ba4074d, model
   * - vmid peak deviation at the edges
     - 0 V
     - 20.1 mV
     - 20.8 mV
     - 21.0 mV
     - CI ba4074d, extracted core
   * - Test mux leakage into vc
     - fast_hot, tpin at 0 V or avdd
     -
     -
     - 1.3 pA
     - CI ba4074d, schematic
   * - Input-referred noise, 10 Hz to 2 kHz
     - estimate from .noise
     - 127 µV
     - 133 µV
     - 135 µV
     - CI ba4074d, model
   * - Input-referred noise density at 1 kHz
     - estimate from .noise
     - 1.55 µV/√Hz
     - 1.62 µV/√Hz
     - 1.65 µV/√Hz
     - CI ba4074d, model
   * - SNDR, −6 dBFS 1 kHz sine, 2 kHz band
     - 64 MHz timer over pairs, odd and even apart
     - 48.3 dB
     - 48.6 dB
     - 49.3 dB
     - CI ba4074d, model

The input common-mode range was measured with the span bench at slow_cold and fast_hot, with
the common mode moved from avdd/2 by −0.4, −0.25, −0.1, +0.1, +0.25 and +0.4 V (bench runs). From
−0.4 to +0.25 V the span stays within 0.2 pp of its value at avdd/2 and the mid-scale duty within
0.05 pp. At +0.4 V and slow_cold (avdd = 3.0 V) the span grows by 2.0 pp, because pair A and its
half tails run out of headroom under avdd. Beyond ±0.4 V was not measured.

A part's offset moves little between the corners. Over the 8 samples that the offset runs take
at all three corners, the change from typical to slow_cold was 0.02 mV on average and at most
0.14 mV, from typical to fast_hot 0.15 mV on average and at most 0.29 mV, and from slow_cold to
fast_hot at most 0.35 mV. The corners move process, supply and temperature together, so this
is the change of one draw of mismatch from corner to corner, not of supply and temperature alone.

With avdd at 3.0, 3.3 and 3.6 V the offset at typical read −0.03, 0.08 and 0.18 mV (supply
runs). A ripple on avdd moves vmid and with it the thresholds, while vc is integrated against
vss. Each pair of periods then reads the net move of the thresholds across it, up to 4.84 mV for
50 mV at 100 kHz, and the mean over whole ripple cycles stays in place
(doc/notes/supply_ripple.rst).

The noise is an estimate. ngspice has no periodic noise analysis, so the model bench runs .noise
on OTA1 with its phase held, vo held at one rail and vc held at vmid, and refers the output
current noise to the input. The kit's rppd resistor makes its full thermal noise in .noise (a
lone R1 gave 1.0006 times 4kTR). The estimate counts the flicker noise of OTA1's mirrors
unchopped, although the swapping moves it to half the loop frequency in the real circuit, so it
is pessimistic at low frequencies. The SNDR is limited about equally by this noise and by the
64 MHz timer's quantisation of the edges, which beats with the loop's own period.

Model agreement
---------------

The model runs each ramp of vc between the trip levels at the slope that OTA1's current gives,
with the loop delay after each trip, the late and turn charges of each turn, and the currents of
each swap phase, from vc at vss after enable. Its parameters come from block runs at the same
corner (OTA1's DC currents in both phases, the capacitance on vc, the trip levels and delays from
vc ramped at the model's own slopes, the turns with vc free, OTA1's current after enable, and
the .noise density). The same bench runs the whole loop on transistors, and the model's window
of four periods starts on the same rise of dout counted from enable, so both meet the same codes
of the dither. The figures are from CI ba4074d.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model idle
     - Transistor idle
     - Worst frequency error (−150, 0, +150 mV)
     - Worst duty error (−150, 0, +150 mV)
     - Count error, 256 periods
   * - typical
     - 1.0433 MHz
     - 1.0437 MHz
     - 0.24 %
     - 0.004 pp
     - 0.089 pp
   * - slow_cold
     - 0.8696 MHz
     - 0.8698 MHz
     - 0.13 %
     - 0.011 pp
     - 0.083 pp
   * - fast_hot
     - 1.2888 MHz
     - 1.2899 MHz
     - 0.40 %
     - 0.035 pp
     - 0.088 pp

The limits are 5 % and 1 pp, and the project's row model_freq_fine holds the frequency to 1 %
(doc/notes/model_frequency.rst). The model's first rise after enable comes 7 to 9 ns before the
transistors', the output buffer's delay, which the model leaves out (doc/notes/model_start.rst).

Counting dout
-------------

The duty and the period must be counted over whole pairs of periods, with the odd and the even
periods apart. OTA1's mirrors and half tails swap once per period, so in a part with mismatch the
duty of single periods alternates by up to several percentage points (8.7 pp in the worst of the
offset row's 40 samples), and only the mean over a pair is right. A count over whole pairs
weights each period by its length and reads e²·x/(1 − x²) high, about 1 pp at full scale for
the 8.7 pp alternation of the worst sample. The mean of the odd periods' and the even periods'
ratios has no such error (doc/notes/capture_odd_even_mean.rst). The capture logic
rtl/sdm_capture.sv synchronises dout into a 64 MHz clock and counts over 2·pairs periods, with
a valid strobe at the end of each window. Its registers:

.. list-table::
   :header-rows: 1

   * - Signal
     - Width
     - Description
   * - pairs
     - 8
     - pairs of periods in a window; 0 stops counting
   * - high_odd, period_odd
     - 24 each
     - clock cycles with dout high, and clock cycles, in the odd periods of the last window
   * - high_even, period_even
     - 24 each
     - the same for the even periods
   * - valid
     - 1
     - one-cycle strobe when the four counts are updated
   * - stall
     - 1
     - dout has not risen for 1024 cycles (16 µs); the window that holds it is never strobed

The duty is (high_odd/period_odd + high_even/period_even)/2, and the input follows as
vin = (duty − 0.5)/slope. Routed on sg13g2 at 64 MHz it has positive setup and hold slack at the
slow and fast corners with a 5 % derate (flow/run.py).

The loop's period is dithered once per pair of periods over 5 % in 32 steps, so that the edges
never keep their phase against the 64 MHz clock. Without the dither the count of 256 periods at
zero input would read up to 1.14 pp wrong where the period is a whole or half number of clock
cycles. The plot below gives the model's worst rms error of the count at zero input over idle
periods from 43 to 107 clock cycles, against the window's length, with the dither running and
held (records, made with the model before its start and turn terms). Over 256 periods the
dither holds it at 0.089 pp in CI ba4074d, and over the tester's 1024 periods at 0.072 pp
(procedure). The duty read over a short
window also carries the threshold step between its ends, up to 0.08 pp over 8 periods, which
long windows average away.

.. image:: plots/count_error.png

The dither starts from its reset state each time en rises. A register that powers up at all zeros
with en already high, or is left there by a runt edge of the phase, feeds itself a 1 and joins its
cycle one pair later, so en need not be low while avdd comes up: from an all-zero start the row
dither_zero_escape counts 31 levels of R1 in the first 64 pairs (at least 24) at every corner.

Beyond full scale
-----------------

Past about ±0.29 V (x = gA·vin/I_B = 1) OTA1's net current into C_int no longer reverses, so the
loop stops with vo at one rail and dout static, high for a positive input and low for a negative
one. The test modes use this at ±0.45 V to freeze the loop. When the input returns to 0 V after
+0.45 V, vc has to come back from beyond the threshold, and the first full period of dout ends
3.47 µs after the input's return at slow_cold (2.77 µs at fast_hot, 3.12 µs at typical), with
the duty of the following periods at 50.03 % (CI ba4074d, row overrange_recovery, extracted
core).

Test modes
----------

tsel is changed only while en is low. Modes 10 and 11 put vx or vo on tpin and may be read only
with the loop frozen by ±0.45 V. With the loop running at 0 V and vx on the loaded pin, dout
chattered at 7.7 MHz at slow_cold and the loop stopped at fast_hot (mode-10 runs). Mode 01 puts vc
on tpin. The pin's 20 pF and 1 MΩ then slow the loop to a period of 5 to 7 µs after a first ramp of
13 to 16 µs from the clamped vc (procedure runs), and it may be used only from 0 to +150 mV input.
doc/test_procedure.rst gives the tester's sequence and its limits.

.. list-table::
   :header-rows: 1

   * - Step
     - Reading
     - Pass limit
   * - Disabled
     - supply current
     - at most 1 µA
   * - Offset screen, 1024 periods at 0 V
     - duty
     - 50 ± 0.769 %
   * - Idle frequency
     - frequency
     - 0.603 to 1.4925 MHz
   * - Span, ±200 mV
     - duty difference
     - 50.5 to 93.5 pp
   * - Thresholds, mode 10
     - difference of the frozen readings
     - 396.9 to 578.0 mV
   * - Swing, mode 11
     - difference of the frozen readings
     - 784.0 to 1139.9 mV
   * - Mode 01 at 0 V
     - whole periods in 50 µs
     - at least 2

Plots
-----

.. image:: plots/transfer_inl.png

.. image:: plots/idle_freq.png

.. image:: plots/offset_histogram.png

The offset histogram is drawn from the offset runs (40 samples at typical).

.. image:: plots/sine_spectrum.png

.. image:: sdm_core_layout.png
