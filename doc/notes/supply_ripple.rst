Supply ripple
=============

What was seen
-------------

A sine of 50 mV at 100 kHz on avdd moves the duty of single pairs of periods by about
0.75 pp, which is 4 to 5 mV at the input, while the mean duty over whole ripple cycles
stays where it is without ripple. Nothing in the project gave a supply-rejection figure,
so the bench ``ripple`` and the row ``supply_ripple`` (at most 10 mV, every corner) were
added.

Bench
-----

benches/ripple.sp runs the whole modulator through the harness. The input sits at
+50 mV from power-up, and its duty from 4 to 10 µs gives the slope. At 10 µs the input
steps to 0 V and a 50 mV, 100 kHz sine source in series with avdd starts (fixture.sp,
parameter ``ripple``, which is 0 and leaves the netlist unchanged for every other bench).
From 12 to 37 µs the pairs are counted back to back, as the capture logic counts them,
which gives 10 to 15 pairs over 2.3 ripple cycles. The post prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - peak_mv
     - largest \|input-referred error\| of a pair's duty against 50 %
   * - mean_mv
     - constant of a fit of a constant and a 100 kHz sine to the pairs, the mean over whole
       cycles
   * - slope_pct_per_mv
     - duty at +50 mV less that mean, over 50 mV

The fit is used for the mean because a window of whole pairs can't end exactly on a ripple
cycle. A plain window of whole pairs over two cycles read the means without dither 0.02 to
0.1 mV higher.

Results
-------

``signoff sim signoff/sdm.toml ripple --corner CORNER --samples 0 -j 1``, extracted core,
on the working tree between commits a613b39 and 0814529. The first three runs had no period
dither in spice/sdm.sp. The later three had it (Xdither, spice/sdm.sp as in fe6b68c). The figures without the dither were printed
again by the present post from the same waveforms.

.. list-table::
   :header-rows: 1

   * - Corner
     - peak_mv, no dither
     - mean_mv, no dither
     - peak_mv, dither
     - mean_mv, dither
     - offset bench, dither
   * - typical
     - 4.32
     - 0.08
     - 4.69
     - 0.01
     - 0.08
   * - slow_cold
     - 4.80
     - 0.14
     - 4.84
     - 0.07
     - 0.14
   * - fast_hot
     - 3.88
     - 0.16
     - 4.40
     - 0.20
     - 0.15

Without the dither the typical mean (0.08 mV) matches the duty of the idle bench without
ripple (50.013 %, 0.076 mV at the same slope). With the dither each pair carries its own
small error (0.09 pp rms at typical, about 0.5 mV), and peak_mv includes it, because a timer
that counts single pairs reads it as well. The ripple's error is the same kind of charge
term as the dither's (a threshold that has moved between a pair's two rises), so the bench
does not take it out with dc.steady_duty as the DC benches do. The means with the dither
still agree with the offset bench (which takes the dither's term out) within 0.07 mV at
every corner.

The DC figure comes from the offset bench at typical with avdd at 3.0, 3.3 and 3.6 V
(``--at vdd=...``, with the dither and dc.steady_duty). The offset read −0.03, 0.08 and
0.18 mV, a straight 0.35 mV/V. The 50 mV of ripple is therefore worth 0.02 mV as a DC
shift, and nearly all of the pair error is the ripple's rate, as below. Earlier runs,
made while the offset bench still counted plain duty, read 0.15 to 0.38 mV and are not
used.

Why pairs move and the mean does not
------------------------------------

vmid follows avdd/2, and the thresholds follow vmid, while vc is integrated on C_int to
vss. A threshold that moves at rate r lengthens the ramp that chases it and shortens the
other one, which shifts the duty by r/(2S), where S is vc's ramp rate. At typical S is
about 1 V/µs (0.49 V of hysteresis in half of a 0.96 µs period), and r peaks at half of
2π · 100 kHz · 50 mV, 15.7 mV/µs. That gives 0.77 pp, and a sine fitted to the single
periods of the typical run without dither gave 0.76 pp. The duty falls while avdd rises, 94°
from the ripple itself, as a response to its rate would.

Over a window, the duty error is the net move of the thresholds across the window divided
by 2S times the window's length. Over whole ripple cycles vmid ends where it started, so
the mean is unmoved, and a long count (the tester's 256 periods cover about 25 cycles of
100 kHz) sees only what is left of a part cycle. A single pair of about 2 µs sees up to
30 mV of move and reads the 4 to 5 mV above. The error grows with the ripple's amplitude
and frequency, as long as a pair stays short against the ripple's period.
