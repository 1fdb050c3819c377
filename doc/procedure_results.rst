Test procedure on model and transistor samples
==============================================

This file is written by ``make procedure`` (model/procedure.py) from the model's
parameters at typical, slow_cold, fast_hot and from the offset and idle mismatch
samples under ``build/procedure_samples``.

Guard band
----------

The smallest slope of duty against input over the corners is 0.1648 %/mV, so 6 mV
is 0.989 pp of duty. The 64 MHz count of 256 periods at zero input,
odd and even periods apart, with the period dither running, errs by at most
0.0905 pp rms over idle periods from 43 to 107 timer cycles (typical 0.0860 pp at 43.00 cycles, slow_cold 0.0851 pp at 45.90 cycles, fast_hot 0.0905 pp at 43.00 cycles).
The input noise scatters the duty of 256 periods by 0.0264 pp (one sigma, 40 runs of
the typical part). The guard band is three times their root sum square, 0.283 pp, and
the duty at zero input must lie within 50 -+ 0.706 %.

Spreads
-------

Offset -0.015 mV mean and 0.837 mV sigma and slope
1.44 % sigma from 40 offset samples (extracted core,
typical); idle frequency 2.04 % sigma from 20
idle_freq_mismatch samples (slow_cold and fast_hot).

Model samples
-------------

Each population holds 500 samples, spread over the corners' parameters in turn.

.. list-table::
   :header-rows: 1

   * - Population
     - Beyond a limit
     - Escapes
     - Overkill
   * - as measured
     - 0
     - 0
     - 0
   * - offset sigma x4
     - 28
     - 0
     - 78

- overkill, offset sigma x4, sample 5 (fast_hot): offset -5.78 mV, readings duty_zero_pct 48.908, freq_mhz 1.274, span_pp 72.435
- overkill, offset sigma x4, sample 11 (fast_hot): offset +4.06 mV, readings duty_zero_pct 50.760, freq_mhz 1.270, span_pp 72.887
- overkill, offset sigma x4, sample 12 (typical): offset +4.82 mV, readings duty_zero_pct 50.799, freq_mhz 1.000, span_pp 68.118
- overkill, offset sigma x4, sample 17 (fast_hot): offset +4.03 mV, readings duty_zero_pct 50.752, freq_mhz 1.311, span_pp 74.040
- overkill, offset sigma x4, sample 26 (fast_hot): offset -3.82 mV, readings duty_zero_pct 49.284, freq_mhz 1.254, span_pp 71.489
- overkill, offset sigma x4, sample 35 (fast_hot): offset +5.49 mV, readings duty_zero_pct 50.915, freq_mhz 1.281, span_pp 72.974
- overkill, offset sigma x4, sample 37 (slow_cold): offset -3.86 mV, readings duty_zero_pct 49.250, freq_mhz 0.884, span_pp 65.220
- overkill, offset sigma x4, sample 41 (fast_hot): offset -4.81 mV, readings duty_zero_pct 49.104, freq_mhz 1.265, span_pp 72.008
- overkill, offset sigma x4, sample 42 (typical): offset -5.04 mV, readings duty_zero_pct 49.056, freq_mhz 1.048, span_pp 68.147
- overkill, offset sigma x4, sample 52 (slow_cold): offset +5.37 mV, readings duty_zero_pct 50.850, freq_mhz 0.846, span_pp 64.501
- overkill, offset sigma x4, sample 53 (fast_hot): offset +5.12 mV, readings duty_zero_pct 50.837, freq_mhz 1.275, span_pp 72.708
- overkill, offset sigma x4, sample 83 (fast_hot): offset +4.85 mV, readings duty_zero_pct 50.889, freq_mhz 1.289, span_pp 72.474
- overkill, offset sigma x4, sample 85 (slow_cold): offset -5.28 mV, readings duty_zero_pct 49.053, freq_mhz 0.874, span_pp 64.915
- overkill, offset sigma x4, sample 86 (fast_hot): offset -4.90 mV, readings duty_zero_pct 49.102, freq_mhz 1.262, span_pp 70.375
- overkill, offset sigma x4, sample 93 (typical): offset +4.52 mV, readings duty_zero_pct 50.774, freq_mhz 1.022, span_pp 68.939
- overkill, offset sigma x4, sample 96 (typical): offset -4.73 mV, readings duty_zero_pct 49.151, freq_mhz 1.038, span_pp 68.976
- overkill, offset sigma x4, sample 98 (fast_hot): offset +5.72 mV, readings duty_zero_pct 51.071, freq_mhz 1.280, span_pp 73.337
- overkill, offset sigma x4, sample 104 (fast_hot): offset -4.81 mV, readings duty_zero_pct 49.163, freq_mhz 1.275, span_pp 70.625
- overkill, offset sigma x4, sample 120 (typical): offset +4.49 mV, readings duty_zero_pct 50.715, freq_mhz 1.028, span_pp 67.855
- overkill, offset sigma x4, sample 123 (typical): offset -5.11 mV, readings duty_zero_pct 49.084, freq_mhz 1.072, span_pp 68.214
- overkill, offset sigma x4, sample 125 (fast_hot): offset -3.50 mV, readings duty_zero_pct 49.288, freq_mhz 1.282, span_pp 71.890
- overkill, offset sigma x4, sample 130 (slow_cold): offset -4.41 mV, readings duty_zero_pct 49.289, freq_mhz 0.873, span_pp 64.366
- overkill, offset sigma x4, sample 131 (fast_hot): offset -5.05 mV, readings duty_zero_pct 49.141, freq_mhz 1.316, span_pp 71.858
- overkill, offset sigma x4, sample 137 (fast_hot): offset -4.80 mV, readings duty_zero_pct 49.237, freq_mhz 1.302, span_pp 70.622
- overkill, offset sigma x4, sample 150 (typical): offset +5.10 mV, readings duty_zero_pct 50.809, freq_mhz 1.053, span_pp 67.770
- overkill, offset sigma x4, sample 153 (typical): offset -5.60 mV, readings duty_zero_pct 49.081, freq_mhz 1.034, span_pp 68.066
- overkill, offset sigma x4, sample 157 (slow_cold): offset +5.06 mV, readings duty_zero_pct 50.899, freq_mhz 0.859, span_pp 65.594
- overkill, offset sigma x4, sample 158 (fast_hot): offset +4.11 mV, readings duty_zero_pct 50.727, freq_mhz 1.266, span_pp 72.489
- overkill, offset sigma x4, sample 174 (typical): offset -5.18 mV, readings duty_zero_pct 49.117, freq_mhz 1.060, span_pp 68.602
- overkill, offset sigma x4, sample 187 (slow_cold): offset +5.19 mV, readings duty_zero_pct 50.874, freq_mhz 0.855, span_pp 63.522
- overkill, offset sigma x4, sample 189 (typical): offset +4.73 mV, readings duty_zero_pct 50.825, freq_mhz 1.017, span_pp 69.125
- overkill, offset sigma x4, sample 191 (fast_hot): offset +4.65 mV, readings duty_zero_pct 50.787, freq_mhz 1.235, span_pp 70.774
- overkill, offset sigma x4, sample 197 (fast_hot): offset -5.21 mV, readings duty_zero_pct 49.028, freq_mhz 1.239, span_pp 71.373
- overkill, offset sigma x4, sample 201 (typical): offset +4.08 mV, readings duty_zero_pct 50.747, freq_mhz 1.055, span_pp 68.754
- overkill, offset sigma x4, sample 203 (fast_hot): offset +4.68 mV, readings duty_zero_pct 50.794, freq_mhz 1.282, span_pp 72.162
- overkill, offset sigma x4, sample 220 (slow_cold): offset -5.54 mV, readings duty_zero_pct 49.038, freq_mhz 0.878, span_pp 66.199
- overkill, offset sigma x4, sample 224 (fast_hot): offset -4.87 mV, readings duty_zero_pct 49.158, freq_mhz 1.277, span_pp 70.021
- overkill, offset sigma x4, sample 226 (slow_cold): offset +5.21 mV, readings duty_zero_pct 50.789, freq_mhz 0.847, span_pp 65.959
- overkill, offset sigma x4, sample 229 (slow_cold): offset +5.28 mV, readings duty_zero_pct 50.850, freq_mhz 0.846, span_pp 67.417
- overkill, offset sigma x4, sample 230 (fast_hot): offset -5.99 mV, readings duty_zero_pct 48.895, freq_mhz 1.307, span_pp 73.912
- overkill, offset sigma x4, sample 247 (slow_cold): offset -5.43 mV, readings duty_zero_pct 49.004, freq_mhz 0.880, span_pp 66.248
- overkill, offset sigma x4, sample 248 (fast_hot): offset +4.87 mV, readings duty_zero_pct 50.972, freq_mhz 1.290, span_pp 73.687
- overkill, offset sigma x4, sample 261 (typical): offset -5.19 mV, readings duty_zero_pct 49.090, freq_mhz 1.042, span_pp 68.761
- overkill, offset sigma x4, sample 271 (slow_cold): offset -4.93 mV, readings duty_zero_pct 49.246, freq_mhz 0.882, span_pp 66.370
- overkill, offset sigma x4, sample 272 (fast_hot): offset +5.36 mV, readings duty_zero_pct 50.941, freq_mhz 1.323, span_pp 71.611
- overkill, offset sigma x4, sample 278 (fast_hot): offset -5.37 mV, readings duty_zero_pct 49.024, freq_mhz 1.240, span_pp 69.609
- overkill, offset sigma x4, sample 279 (typical): offset +5.65 mV, readings duty_zero_pct 51.023, freq_mhz 1.057, span_pp 70.214
- overkill, offset sigma x4, sample 283 (slow_cold): offset +5.69 mV, readings duty_zero_pct 50.923, freq_mhz 0.885, span_pp 66.076
- overkill, offset sigma x4, sample 284 (fast_hot): offset +4.14 mV, readings duty_zero_pct 50.831, freq_mhz 1.266, span_pp 73.922
- overkill, offset sigma x4, sample 297 (typical): offset +5.57 mV, readings duty_zero_pct 50.953, freq_mhz 1.041, span_pp 68.889
- overkill, offset sigma x4, sample 302 (fast_hot): offset +4.21 mV, readings duty_zero_pct 50.733, freq_mhz 1.284, span_pp 71.849
- overkill, offset sigma x4, sample 308 (fast_hot): offset +4.47 mV, readings duty_zero_pct 50.781, freq_mhz 1.326, span_pp 70.790
- overkill, offset sigma x4, sample 313 (slow_cold): offset -4.20 mV, readings duty_zero_pct 49.259, freq_mhz 0.841, span_pp 66.482
- overkill, offset sigma x4, sample 321 (typical): offset +5.44 mV, readings duty_zero_pct 50.938, freq_mhz 1.060, span_pp 68.286
- overkill, offset sigma x4, sample 334 (slow_cold): offset -5.25 mV, readings duty_zero_pct 49.104, freq_mhz 0.846, span_pp 64.822
- overkill, offset sigma x4, sample 335 (fast_hot): offset -5.13 mV, readings duty_zero_pct 49.065, freq_mhz 1.293, span_pp 72.375
- overkill, offset sigma x4, sample 342 (typical): offset +5.41 mV, readings duty_zero_pct 50.773, freq_mhz 1.014, span_pp 66.903
- overkill, offset sigma x4, sample 351 (typical): offset -5.82 mV, readings duty_zero_pct 48.889, freq_mhz 1.025, span_pp 70.253
- overkill, offset sigma x4, sample 357 (typical): offset -4.94 mV, readings duty_zero_pct 49.144, freq_mhz 1.062, span_pp 67.797
- overkill, offset sigma x4, sample 360 (typical): offset -4.46 mV, readings duty_zero_pct 49.207, freq_mhz 1.023, span_pp 68.626
- overkill, offset sigma x4, sample 375 (typical): offset -4.62 mV, readings duty_zero_pct 49.123, freq_mhz 1.038, span_pp 69.196
- overkill, offset sigma x4, sample 385 (slow_cold): offset -5.02 mV, readings duty_zero_pct 49.202, freq_mhz 0.880, span_pp 65.045
- overkill, offset sigma x4, sample 387 (typical): offset -4.30 mV, readings duty_zero_pct 49.227, freq_mhz 1.068, span_pp 69.796
- overkill, offset sigma x4, sample 408 (typical): offset -4.44 mV, readings duty_zero_pct 49.196, freq_mhz 1.029, span_pp 67.401
- overkill, offset sigma x4, sample 416 (fast_hot): offset +4.32 mV, readings duty_zero_pct 50.768, freq_mhz 1.311, span_pp 70.514
- overkill, offset sigma x4, sample 423 (typical): offset -3.95 mV, readings duty_zero_pct 49.238, freq_mhz 1.023, span_pp 69.485
- overkill, offset sigma x4, sample 428 (fast_hot): offset +4.81 mV, readings duty_zero_pct 50.908, freq_mhz 1.261, span_pp 71.657
- overkill, offset sigma x4, sample 431 (fast_hot): offset +4.44 mV, readings duty_zero_pct 50.829, freq_mhz 1.275, span_pp 70.041
- overkill, offset sigma x4, sample 434 (fast_hot): offset +5.04 mV, readings duty_zero_pct 50.829, freq_mhz 1.281, span_pp 71.732
- overkill, offset sigma x4, sample 437 (fast_hot): offset -3.75 mV, readings duty_zero_pct 49.229, freq_mhz 1.276, span_pp 70.658
- overkill, offset sigma x4, sample 439 (slow_cold): offset -4.84 mV, readings duty_zero_pct 49.136, freq_mhz 0.863, span_pp 64.955
- overkill, offset sigma x4, sample 449 (fast_hot): offset +3.90 mV, readings duty_zero_pct 50.743, freq_mhz 1.281, span_pp 73.080
- overkill, offset sigma x4, sample 451 (slow_cold): offset -4.22 mV, readings duty_zero_pct 49.285, freq_mhz 0.874, span_pp 64.645
- overkill, offset sigma x4, sample 459 (typical): offset -4.78 mV, readings duty_zero_pct 49.127, freq_mhz 1.048, span_pp 68.091
- overkill, offset sigma x4, sample 469 (slow_cold): offset +4.79 mV, readings duty_zero_pct 50.721, freq_mhz 0.844, span_pp 64.580
- overkill, offset sigma x4, sample 480 (typical): offset -4.43 mV, readings duty_zero_pct 49.177, freq_mhz 1.050, span_pp 65.701
- overkill, offset sigma x4, sample 487 (slow_cold): offset -4.90 mV, readings duty_zero_pct 49.183, freq_mhz 0.887, span_pp 63.671
- overkill, offset sigma x4, sample 496 (slow_cold): offset +4.36 mV, readings duty_zero_pct 50.712, freq_mhz 0.874, span_pp 65.871

Transistor samples
------------------

The duty at zero input of the offset row's 40 samples (extracted core, typical, exact
edges over whole pairs) against the limit gives 0 escapes and
0 overkills.
