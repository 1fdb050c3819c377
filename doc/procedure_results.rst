Test procedure on model and transistor samples
==============================================

This file is written by ``make procedure`` (model/procedure.py) from the model's
parameters at typical, slow_cold, fast_hot and from the offset mismatch
samples under ``build/procedure_samples``. The offset screen counts 1024 periods at zero input,
and model/procedure_limits.json holds the limits for that window. Every population is also
judged with the limits of a 256-period count, for comparison.

Guard band
----------

The smallest slope of duty against input over the corners is 0.1647 %/mV, so 6 mV
is 0.988 pp of duty. The guard band is three times the root sum square of
two terms. The first is the count error, the worst rms error of the 64 MHz count at zero input
(odd and even periods apart, period dither running) over idle periods from 43 to 107 timer
cycles at any corner. The second is the input noise, the sigma of the duty of the count over
40 runs of the typical part. The count time is that of the slowest part that passes (0.6 MHz).

.. list-table::
   :header-rows: 1

   * - Periods
     - Count error (pp)
     - Input noise (pp)
     - Guard band (pp)
     - Duty at zero input (%)
     - Count time (ms)
   * - 256
     - 0.0885
     - 0.0267
     - 0.277
     - 50 -+ 0.711
     - 0.43
   * - 1024
     - 0.0721
     - 0.0106
     - 0.219
     - 50 -+ 0.769
     - 1.71

The worst count error at each corner, and the idle period where it occurs:

- 256 periods: typical 0.0885 pp at 43.00 cycles, slow_cold 0.0830 pp at 43.00 cycles, fast_hot 0.0885 pp at 43.00 cycles
- 1024 periods: typical 0.0634 pp at 43.91 cycles, slow_cold 0.0580 pp at 45.82 cycles, fast_hot 0.0721 pp at 43.91 cycles

Spreads
-------

Offset -0.112 mV mean and 0.903 mV sigma and slope
1.45 % sigma from 40 offset samples (extracted core,
typical); idle frequency 2.16 % sigma from 20
offset samples at slow_cold and fast_hot, each against its corner's mean.

Model samples
-------------

Each population holds 500 samples, spread over the corners' parameters in turn. Every
sample is read at both windows.

.. list-table::
   :header-rows: 1

   * - Population
     - Beyond a limit
     - Escapes, 256
     - Overkill, 256
     - Escapes, 1024
     - Overkill, 1024
   * - as measured
     - 0
     - 0
     - 0
     - 0
     - 0
   * - offset sigma x4
     - 45
     - 0
     - 79
     - 0
     - 62

Samples judged wrongly at 256 periods:

- overkill, offset sigma x4, sample 10 (slow_cold): offset -5.39 mV, readings duty_zero_pct 49.045, freq_mhz 0.867, span_pp 64.872
- overkill, offset sigma x4, sample 11 (fast_hot): offset +4.33 mV, readings duty_zero_pct 50.762, freq_mhz 1.287, span_pp 72.973
- overkill, offset sigma x4, sample 13 (slow_cold): offset +5.69 mV, readings duty_zero_pct 50.887, freq_mhz 0.865, span_pp 66.188
- overkill, offset sigma x4, sample 22 (slow_cold): offset +5.12 mV, readings duty_zero_pct 50.806, freq_mhz 0.869, span_pp 65.281
- overkill, offset sigma x4, sample 27 (typical): offset +4.85 mV, readings duty_zero_pct 50.819, freq_mhz 1.028, span_pp 68.790
- overkill, offset sigma x4, sample 33 (typical): offset -5.92 mV, readings duty_zero_pct 48.878, freq_mhz 1.047, span_pp 69.251
- overkill, offset sigma x4, sample 36 (typical): offset +4.61 mV, readings duty_zero_pct 50.774, freq_mhz 1.018, span_pp 67.234
- overkill, offset sigma x4, sample 51 (typical): offset -4.31 mV, readings duty_zero_pct 49.267, freq_mhz 1.005, span_pp 66.160
- overkill, offset sigma x4, sample 71 (fast_hot): offset -4.55 mV, readings duty_zero_pct 48.990, freq_mhz 1.249, span_pp 71.388
- overkill, offset sigma x4, sample 73 (slow_cold): offset -4.43 mV, readings duty_zero_pct 49.156, freq_mhz 0.898, span_pp 66.243
- overkill, offset sigma x4, sample 81 (typical): offset -4.26 mV, readings duty_zero_pct 49.258, freq_mhz 1.009, span_pp 67.373
- overkill, offset sigma x4, sample 82 (slow_cold): offset +5.15 mV, readings duty_zero_pct 50.793, freq_mhz 0.866, span_pp 66.470
- overkill, offset sigma x4, sample 83 (fast_hot): offset +5.30 mV, readings duty_zero_pct 50.940, freq_mhz 1.263, span_pp 72.394
- overkill, offset sigma x4, sample 86 (fast_hot): offset +5.07 mV, readings duty_zero_pct 50.866, freq_mhz 1.279, span_pp 72.023
- overkill, offset sigma x4, sample 87 (typical): offset +5.39 mV, readings duty_zero_pct 50.942, freq_mhz 1.040, span_pp 69.381
- overkill, offset sigma x4, sample 89 (fast_hot): offset -4.84 mV, readings duty_zero_pct 49.073, freq_mhz 1.276, span_pp 72.987
- overkill, offset sigma x4, sample 96 (typical): offset -3.73 mV, readings duty_zero_pct 49.271, freq_mhz 1.012, span_pp 68.845
- overkill, offset sigma x4, sample 104 (fast_hot): offset +5.16 mV, readings duty_zero_pct 50.890, freq_mhz 1.279, span_pp 70.344
- overkill, offset sigma x4, sample 109 (slow_cold): offset -5.18 mV, readings duty_zero_pct 49.074, freq_mhz 0.859, span_pp 65.976
- overkill, offset sigma x4, sample 125 (fast_hot): offset +5.01 mV, readings duty_zero_pct 50.915, freq_mhz 1.297, span_pp 72.898
- overkill, offset sigma x4, sample 131 (fast_hot): offset +4.34 mV, readings duty_zero_pct 50.851, freq_mhz 1.251, span_pp 72.710
- overkill, offset sigma x4, sample 151 (slow_cold): offset +5.03 mV, readings duty_zero_pct 50.814, freq_mhz 0.895, span_pp 64.782
- overkill, offset sigma x4, sample 155 (fast_hot): offset +5.26 mV, readings duty_zero_pct 50.948, freq_mhz 1.223, span_pp 70.670
- overkill, offset sigma x4, sample 161 (fast_hot): offset -4.78 mV, readings duty_zero_pct 49.173, freq_mhz 1.278, span_pp 73.021
- overkill, offset sigma x4, sample 164 (fast_hot): offset +4.23 mV, readings duty_zero_pct 50.763, freq_mhz 1.276, span_pp 74.070
- overkill, offset sigma x4, sample 178 (slow_cold): offset -4.05 mV, readings duty_zero_pct 49.268, freq_mhz 0.862, span_pp 64.475
- overkill, offset sigma x4, sample 182 (fast_hot): offset +4.65 mV, readings duty_zero_pct 50.798, freq_mhz 1.282, span_pp 72.503
- overkill, offset sigma x4, sample 184 (slow_cold): offset -4.47 mV, readings duty_zero_pct 49.272, freq_mhz 0.873, span_pp 65.247
- overkill, offset sigma x4, sample 187 (slow_cold): offset +4.67 mV, readings duty_zero_pct 50.750, freq_mhz 0.890, span_pp 66.643
- overkill, offset sigma x4, sample 192 (typical): offset +4.88 mV, readings duty_zero_pct 50.749, freq_mhz 1.006, span_pp 68.604
- overkill, offset sigma x4, sample 198 (typical): offset +5.84 mV, readings duty_zero_pct 50.993, freq_mhz 1.001, span_pp 70.767
- overkill, offset sigma x4, sample 213 (typical): offset -4.40 mV, readings duty_zero_pct 49.257, freq_mhz 1.037, span_pp 67.789
- overkill, offset sigma x4, sample 218 (fast_hot): offset -3.63 mV, readings duty_zero_pct 49.137, freq_mhz 1.316, span_pp 72.500
- overkill, offset sigma x4, sample 231 (typical): offset +5.08 mV, readings duty_zero_pct 50.797, freq_mhz 1.049, span_pp 67.770
- overkill, offset sigma x4, sample 232 (slow_cold): offset -4.30 mV, readings duty_zero_pct 49.273, freq_mhz 0.854, span_pp 66.758
- overkill, offset sigma x4, sample 248 (fast_hot): offset -5.73 mV, readings duty_zero_pct 48.996, freq_mhz 1.265, span_pp 72.820
- overkill, offset sigma x4, sample 255 (typical): offset -4.39 mV, readings duty_zero_pct 49.131, freq_mhz 0.996, span_pp 68.390
- overkill, offset sigma x4, sample 256 (slow_cold): offset -5.25 mV, readings duty_zero_pct 49.091, freq_mhz 0.856, span_pp 66.199
- overkill, offset sigma x4, sample 268 (slow_cold): offset +5.35 mV, readings duty_zero_pct 50.835, freq_mhz 0.872, span_pp 64.710
- overkill, offset sigma x4, sample 278 (fast_hot): offset +5.67 mV, readings duty_zero_pct 50.947, freq_mhz 1.272, span_pp 71.267
- overkill, offset sigma x4, sample 284 (fast_hot): offset -5.40 mV, readings duty_zero_pct 49.015, freq_mhz 1.266, span_pp 72.966
- overkill, offset sigma x4, sample 285 (typical): offset -5.70 mV, readings duty_zero_pct 48.995, freq_mhz 1.036, span_pp 67.746
- overkill, offset sigma x4, sample 289 (slow_cold): offset -4.24 mV, readings duty_zero_pct 49.257, freq_mhz 0.866, span_pp 66.318
- overkill, offset sigma x4, sample 290 (fast_hot): offset +5.32 mV, readings duty_zero_pct 50.862, freq_mhz 1.295, span_pp 72.941
- overkill, offset sigma x4, sample 292 (slow_cold): offset +4.39 mV, readings duty_zero_pct 50.722, freq_mhz 0.886, span_pp 66.462
- overkill, offset sigma x4, sample 298 (slow_cold): offset -5.77 mV, readings duty_zero_pct 48.986, freq_mhz 0.865, span_pp 64.876
- overkill, offset sigma x4, sample 303 (typical): offset +5.34 mV, readings duty_zero_pct 50.945, freq_mhz 1.006, span_pp 68.043
- overkill, offset sigma x4, sample 312 (typical): offset -4.46 mV, readings duty_zero_pct 49.232, freq_mhz 1.053, span_pp 68.119
- overkill, offset sigma x4, sample 314 (fast_hot): offset +5.34 mV, readings duty_zero_pct 50.905, freq_mhz 1.301, span_pp 70.249
- overkill, offset sigma x4, sample 315 (typical): offset -4.76 mV, readings duty_zero_pct 49.192, freq_mhz 1.042, span_pp 67.601
- overkill, offset sigma x4, sample 320 (fast_hot): offset -5.35 mV, readings duty_zero_pct 49.010, freq_mhz 1.257, span_pp 72.223
- overkill, offset sigma x4, sample 329 (fast_hot): offset -4.52 mV, readings duty_zero_pct 49.172, freq_mhz 1.250, span_pp 72.292
- overkill, offset sigma x4, sample 357 (typical): offset +5.51 mV, readings duty_zero_pct 50.962, freq_mhz 1.076, span_pp 68.782
- overkill, offset sigma x4, sample 359 (fast_hot): offset +3.75 mV, readings duty_zero_pct 50.724, freq_mhz 1.241, span_pp 72.674
- overkill, offset sigma x4, sample 364 (slow_cold): offset +5.02 mV, readings duty_zero_pct 50.859, freq_mhz 0.856, span_pp 65.453
- overkill, offset sigma x4, sample 371 (fast_hot): offset +5.61 mV, readings duty_zero_pct 51.002, freq_mhz 1.297, span_pp 74.104
- overkill, offset sigma x4, sample 373 (slow_cold): offset +5.07 mV, readings duty_zero_pct 50.749, freq_mhz 0.861, span_pp 65.240
- overkill, offset sigma x4, sample 374 (fast_hot): offset +5.63 mV, readings duty_zero_pct 51.026, freq_mhz 1.313, span_pp 70.904
- overkill, offset sigma x4, sample 392 (fast_hot): offset +4.94 mV, readings duty_zero_pct 50.739, freq_mhz 1.295, span_pp 72.086
- overkill, offset sigma x4, sample 393 (typical): offset +5.58 mV, readings duty_zero_pct 50.857, freq_mhz 1.071, span_pp 68.160
- overkill, offset sigma x4, sample 394 (slow_cold): offset -5.88 mV, readings duty_zero_pct 49.030, freq_mhz 0.846, span_pp 65.316
- overkill, offset sigma x4, sample 397 (slow_cold): offset -5.91 mV, readings duty_zero_pct 48.979, freq_mhz 0.834, span_pp 66.388
- overkill, offset sigma x4, sample 399 (typical): offset -4.00 mV, readings duty_zero_pct 49.276, freq_mhz 1.045, span_pp 68.899
- overkill, offset sigma x4, sample 400 (slow_cold): offset -5.48 mV, readings duty_zero_pct 49.090, freq_mhz 0.872, span_pp 67.070
- overkill, offset sigma x4, sample 420 (typical): offset +4.86 mV, readings duty_zero_pct 50.722, freq_mhz 1.047, span_pp 68.193
- overkill, offset sigma x4, sample 426 (typical): offset +4.90 mV, readings duty_zero_pct 50.764, freq_mhz 1.043, span_pp 68.212
- overkill, offset sigma x4, sample 428 (fast_hot): offset -4.07 mV, readings duty_zero_pct 49.172, freq_mhz 1.239, span_pp 73.234
- overkill, offset sigma x4, sample 429 (typical): offset -4.86 mV, readings duty_zero_pct 49.136, freq_mhz 1.037, span_pp 66.987
- overkill, offset sigma x4, sample 431 (fast_hot): offset -3.89 mV, readings duty_zero_pct 49.281, freq_mhz 1.316, span_pp 72.166
- overkill, offset sigma x4, sample 435 (typical): offset -4.34 mV, readings duty_zero_pct 49.238, freq_mhz 1.040, span_pp 69.485
- overkill, offset sigma x4, sample 440 (fast_hot): offset +5.57 mV, readings duty_zero_pct 51.029, freq_mhz 1.236, span_pp 70.520
- overkill, offset sigma x4, sample 448 (slow_cold): offset +4.54 mV, readings duty_zero_pct 50.761, freq_mhz 0.875, span_pp 66.044
- overkill, offset sigma x4, sample 449 (fast_hot): offset +4.95 mV, readings duty_zero_pct 50.887, freq_mhz 1.298, span_pp 71.698
- overkill, offset sigma x4, sample 466 (slow_cold): offset -4.23 mV, readings duty_zero_pct 49.208, freq_mhz 0.853, span_pp 65.188
- overkill, offset sigma x4, sample 472 (slow_cold): offset +4.82 mV, readings duty_zero_pct 50.720, freq_mhz 0.887, span_pp 66.349
- overkill, offset sigma x4, sample 483 (typical): offset +4.23 mV, readings duty_zero_pct 50.721, freq_mhz 1.078, span_pp 69.869
- overkill, offset sigma x4, sample 485 (fast_hot): offset -4.42 mV, readings duty_zero_pct 49.124, freq_mhz 1.248, span_pp 70.918
- overkill, offset sigma x4, sample 487 (slow_cold): offset -4.90 mV, readings duty_zero_pct 49.168, freq_mhz 0.883, span_pp 65.329
- overkill, offset sigma x4, sample 489 (typical): offset +5.59 mV, readings duty_zero_pct 50.930, freq_mhz 1.030, span_pp 68.014

Samples judged wrongly at 1024 periods:

- overkill, offset sigma x4, sample 10 (slow_cold): offset -5.39 mV, readings duty_zero_pct 49.082, freq_mhz 0.870, span_pp 64.872
- overkill, offset sigma x4, sample 11 (fast_hot): offset +4.33 mV, readings duty_zero_pct 50.771, freq_mhz 1.292, span_pp 72.973
- overkill, offset sigma x4, sample 13 (slow_cold): offset +5.69 mV, readings duty_zero_pct 50.909, freq_mhz 0.868, span_pp 66.188
- overkill, offset sigma x4, sample 22 (slow_cold): offset +5.12 mV, readings duty_zero_pct 50.813, freq_mhz 0.872, span_pp 65.281
- overkill, offset sigma x4, sample 27 (typical): offset +4.85 mV, readings duty_zero_pct 50.792, freq_mhz 1.031, span_pp 68.790
- overkill, offset sigma x4, sample 33 (typical): offset -5.92 mV, readings duty_zero_pct 48.965, freq_mhz 1.052, span_pp 69.251
- overkill, offset sigma x4, sample 36 (typical): offset +4.61 mV, readings duty_zero_pct 50.776, freq_mhz 1.021, span_pp 67.234
- overkill, offset sigma x4, sample 71 (fast_hot): offset -4.55 mV, readings duty_zero_pct 49.140, freq_mhz 1.253, span_pp 71.388
- overkill, offset sigma x4, sample 82 (slow_cold): offset +5.15 mV, readings duty_zero_pct 50.828, freq_mhz 0.870, span_pp 66.470
- overkill, offset sigma x4, sample 83 (fast_hot): offset +5.30 mV, readings duty_zero_pct 50.943, freq_mhz 1.268, span_pp 72.394
- overkill, offset sigma x4, sample 86 (fast_hot): offset +5.07 mV, readings duty_zero_pct 50.899, freq_mhz 1.283, span_pp 72.023
- overkill, offset sigma x4, sample 87 (typical): offset +5.39 mV, readings duty_zero_pct 50.909, freq_mhz 1.044, span_pp 69.381
- overkill, offset sigma x4, sample 89 (fast_hot): offset -4.84 mV, readings duty_zero_pct 49.064, freq_mhz 1.280, span_pp 72.987
- overkill, offset sigma x4, sample 104 (fast_hot): offset +5.16 mV, readings duty_zero_pct 50.897, freq_mhz 1.284, span_pp 70.344
- overkill, offset sigma x4, sample 109 (slow_cold): offset -5.18 mV, readings duty_zero_pct 49.121, freq_mhz 0.862, span_pp 65.976
- overkill, offset sigma x4, sample 125 (fast_hot): offset +5.01 mV, readings duty_zero_pct 50.864, freq_mhz 1.301, span_pp 72.898
- overkill, offset sigma x4, sample 131 (fast_hot): offset +4.34 mV, readings duty_zero_pct 50.794, freq_mhz 1.257, span_pp 72.710
- overkill, offset sigma x4, sample 151 (slow_cold): offset +5.03 mV, readings duty_zero_pct 50.820, freq_mhz 0.897, span_pp 64.782
- overkill, offset sigma x4, sample 155 (fast_hot): offset +5.26 mV, readings duty_zero_pct 50.899, freq_mhz 1.226, span_pp 70.670
- overkill, offset sigma x4, sample 161 (fast_hot): offset -4.78 mV, readings duty_zero_pct 49.084, freq_mhz 1.283, span_pp 73.021
- overkill, offset sigma x4, sample 164 (fast_hot): offset +4.23 mV, readings duty_zero_pct 50.793, freq_mhz 1.281, span_pp 74.070
- overkill, offset sigma x4, sample 182 (fast_hot): offset +4.65 mV, readings duty_zero_pct 50.806, freq_mhz 1.286, span_pp 72.503
- overkill, offset sigma x4, sample 192 (typical): offset +4.88 mV, readings duty_zero_pct 50.822, freq_mhz 1.009, span_pp 68.604
- overkill, offset sigma x4, sample 198 (typical): offset +5.84 mV, readings duty_zero_pct 51.019, freq_mhz 1.005, span_pp 70.767
- overkill, offset sigma x4, sample 231 (typical): offset +5.08 mV, readings duty_zero_pct 50.832, freq_mhz 1.052, span_pp 67.770
- overkill, offset sigma x4, sample 248 (fast_hot): offset -5.73 mV, readings duty_zero_pct 48.911, freq_mhz 1.269, span_pp 72.820
- overkill, offset sigma x4, sample 256 (slow_cold): offset -5.25 mV, readings duty_zero_pct 49.158, freq_mhz 0.859, span_pp 66.199
- overkill, offset sigma x4, sample 268 (slow_cold): offset +5.35 mV, readings duty_zero_pct 50.869, freq_mhz 0.875, span_pp 64.710
- overkill, offset sigma x4, sample 278 (fast_hot): offset +5.67 mV, readings duty_zero_pct 51.041, freq_mhz 1.277, span_pp 71.267
- overkill, offset sigma x4, sample 284 (fast_hot): offset -5.40 mV, readings duty_zero_pct 49.042, freq_mhz 1.271, span_pp 72.966
- overkill, offset sigma x4, sample 285 (typical): offset -5.70 mV, readings duty_zero_pct 48.985, freq_mhz 1.040, span_pp 67.746
- overkill, offset sigma x4, sample 290 (fast_hot): offset +5.32 mV, readings duty_zero_pct 50.956, freq_mhz 1.300, span_pp 72.941
- overkill, offset sigma x4, sample 298 (slow_cold): offset -5.77 mV, readings duty_zero_pct 49.006, freq_mhz 0.869, span_pp 64.876
- overkill, offset sigma x4, sample 303 (typical): offset +5.34 mV, readings duty_zero_pct 50.902, freq_mhz 1.008, span_pp 68.043
- overkill, offset sigma x4, sample 312 (typical): offset -4.46 mV, readings duty_zero_pct 49.189, freq_mhz 1.057, span_pp 68.119
- overkill, offset sigma x4, sample 314 (fast_hot): offset +5.34 mV, readings duty_zero_pct 50.896, freq_mhz 1.305, span_pp 70.249
- overkill, offset sigma x4, sample 315 (typical): offset -4.76 mV, readings duty_zero_pct 49.137, freq_mhz 1.045, span_pp 67.601
- overkill, offset sigma x4, sample 320 (fast_hot): offset -5.35 mV, readings duty_zero_pct 48.984, freq_mhz 1.262, span_pp 72.223
- overkill, offset sigma x4, sample 329 (fast_hot): offset -4.52 mV, readings duty_zero_pct 49.145, freq_mhz 1.255, span_pp 72.292
- overkill, offset sigma x4, sample 357 (typical): offset +5.51 mV, readings duty_zero_pct 50.895, freq_mhz 1.080, span_pp 68.782
- overkill, offset sigma x4, sample 364 (slow_cold): offset +5.02 mV, readings duty_zero_pct 50.802, freq_mhz 0.859, span_pp 65.453
- overkill, offset sigma x4, sample 371 (fast_hot): offset +5.61 mV, readings duty_zero_pct 51.022, freq_mhz 1.302, span_pp 74.104
- overkill, offset sigma x4, sample 373 (slow_cold): offset +5.07 mV, readings duty_zero_pct 50.797, freq_mhz 0.864, span_pp 65.240
- overkill, offset sigma x4, sample 374 (fast_hot): offset +5.63 mV, readings duty_zero_pct 50.972, freq_mhz 1.319, span_pp 70.904
- overkill, offset sigma x4, sample 392 (fast_hot): offset +4.94 mV, readings duty_zero_pct 50.852, freq_mhz 1.299, span_pp 72.086
- overkill, offset sigma x4, sample 393 (typical): offset +5.58 mV, readings duty_zero_pct 50.882, freq_mhz 1.075, span_pp 68.160
- overkill, offset sigma x4, sample 394 (slow_cold): offset -5.88 mV, readings duty_zero_pct 49.007, freq_mhz 0.849, span_pp 65.316
- overkill, offset sigma x4, sample 397 (slow_cold): offset -5.91 mV, readings duty_zero_pct 48.972, freq_mhz 0.837, span_pp 66.388
- overkill, offset sigma x4, sample 400 (slow_cold): offset -5.48 mV, readings duty_zero_pct 49.098, freq_mhz 0.876, span_pp 67.070
- overkill, offset sigma x4, sample 420 (typical): offset +4.86 mV, readings duty_zero_pct 50.799, freq_mhz 1.051, span_pp 68.193
- overkill, offset sigma x4, sample 426 (typical): offset +4.90 mV, readings duty_zero_pct 50.801, freq_mhz 1.047, span_pp 68.212
- overkill, offset sigma x4, sample 428 (fast_hot): offset -4.07 mV, readings duty_zero_pct 49.205, freq_mhz 1.244, span_pp 73.234
- overkill, offset sigma x4, sample 429 (typical): offset -4.86 mV, readings duty_zero_pct 49.165, freq_mhz 1.040, span_pp 66.987
- overkill, offset sigma x4, sample 435 (typical): offset -4.34 mV, readings duty_zero_pct 49.198, freq_mhz 1.043, span_pp 69.485
- overkill, offset sigma x4, sample 440 (fast_hot): offset +5.57 mV, readings duty_zero_pct 50.919, freq_mhz 1.239, span_pp 70.520
- overkill, offset sigma x4, sample 449 (fast_hot): offset +4.95 mV, readings duty_zero_pct 50.855, freq_mhz 1.304, span_pp 71.698
- overkill, offset sigma x4, sample 465 (typical): offset +4.58 mV, readings duty_zero_pct 50.773, freq_mhz 1.040, span_pp 68.428
- overkill, offset sigma x4, sample 471 (typical): offset +4.50 mV, readings duty_zero_pct 50.770, freq_mhz 1.043, span_pp 69.155
- overkill, offset sigma x4, sample 472 (slow_cold): offset +4.82 mV, readings duty_zero_pct 50.784, freq_mhz 0.890, span_pp 66.349
- overkill, offset sigma x4, sample 485 (fast_hot): offset -4.42 mV, readings duty_zero_pct 49.166, freq_mhz 1.253, span_pp 70.918
- overkill, offset sigma x4, sample 487 (slow_cold): offset -4.90 mV, readings duty_zero_pct 49.170, freq_mhz 0.885, span_pp 65.329
- overkill, offset sigma x4, sample 489 (typical): offset +5.59 mV, readings duty_zero_pct 50.946, freq_mhz 1.034, span_pp 68.014

Transistor samples
------------------

The duty at zero input of the offset row's 40 samples (extracted core, typical, exact
edges over whole pairs) is judged against the limit of each window.

- 256 periods: 0 escapes and 0 overkills
- 1024 periods: 0 escapes and 0 overkills
