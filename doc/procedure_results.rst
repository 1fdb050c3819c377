Test procedure on model and transistor samples
==============================================

This file is written by ``make procedure`` (model/procedure.py) from the model's
parameters at typical, slow_cold, fast_hot and from the mismatch samples of the signoff
run in ``sdm``.

Guard band
----------

The smallest slope of duty against input over the corners is 0.1646 %/mV, so 6 mV
is 0.988 pp of duty. The count of 256 periods at 64 MHz, repeated
40 times on the typical part with noise and a random clock phase, scatters by
0.0326 pp (one sigma), so the guard band is 0.098 pp and the duty at
zero input must lie within 50 -+ 0.890 %.

Spreads
-------

Offset -0.127 mV mean and 0.806 mV sigma and slope
1.44 % sigma from 40 offset samples (extracted core,
typical); idle frequency 2.08 % sigma from 20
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
     - 25
     - 0
     - 27

- overkill, offset sigma x4, sample 19 (slow_cold): offset +5.31 mV, readings duty_zero_pct 50.909, freq_mhz 0.854, span_pp 65.790
- overkill, offset sigma x4, sample 20 (fast_hot): offset +5.76 mV, readings duty_zero_pct 51.062, freq_mhz 1.298, span_pp 71.487
- overkill, offset sigma x4, sample 63 (typical): offset +5.73 mV, readings duty_zero_pct 50.934, freq_mhz 1.051, span_pp 67.689
- overkill, offset sigma x4, sample 74 (fast_hot): offset +5.44 mV, readings duty_zero_pct 50.997, freq_mhz 1.286, span_pp 72.399
- overkill, offset sigma x4, sample 101 (fast_hot): offset +5.87 mV, readings duty_zero_pct 50.996, freq_mhz 1.326, span_pp 71.536
- overkill, offset sigma x4, sample 107 (fast_hot): offset +4.77 mV, readings duty_zero_pct 50.925, freq_mhz 1.311, span_pp 73.449
- overkill, offset sigma x4, sample 109 (slow_cold): offset +5.64 mV, readings duty_zero_pct 50.921, freq_mhz 0.893, span_pp 65.653
- overkill, offset sigma x4, sample 110 (fast_hot): offset -4.93 mV, readings duty_zero_pct 49.084, freq_mhz 1.277, span_pp 70.262
- overkill, offset sigma x4, sample 124 (slow_cold): offset -5.97 mV, readings duty_zero_pct 49.050, freq_mhz 0.864, span_pp 63.754
- overkill, offset sigma x4, sample 132 (typical): offset -5.27 mV, readings duty_zero_pct 49.090, freq_mhz 1.065, span_pp 69.246
- overkill, offset sigma x4, sample 152 (fast_hot): offset +5.90 mV, readings duty_zero_pct 50.997, freq_mhz 1.312, span_pp 72.060
- overkill, offset sigma x4, sample 198 (typical): offset +5.99 mV, readings duty_zero_pct 51.073, freq_mhz 1.056, span_pp 68.915
- overkill, offset sigma x4, sample 205 (slow_cold): offset -5.61 mV, readings duty_zero_pct 49.025, freq_mhz 0.863, span_pp 65.670
- overkill, offset sigma x4, sample 225 (typical): offset +5.88 mV, readings duty_zero_pct 51.033, freq_mhz 1.058, span_pp 68.940
- overkill, offset sigma x4, sample 239 (fast_hot): offset +5.89 mV, readings duty_zero_pct 51.036, freq_mhz 1.291, span_pp 72.075
- overkill, offset sigma x4, sample 249 (typical): offset +5.40 mV, readings duty_zero_pct 51.026, freq_mhz 1.061, span_pp 69.122
- overkill, offset sigma x4, sample 256 (slow_cold): offset +5.83 mV, readings duty_zero_pct 50.906, freq_mhz 0.834, span_pp 63.598
- overkill, offset sigma x4, sample 312 (typical): offset +5.65 mV, readings duty_zero_pct 50.960, freq_mhz 1.018, span_pp 67.508
- overkill, offset sigma x4, sample 313 (slow_cold): offset +5.68 mV, readings duty_zero_pct 50.922, freq_mhz 0.875, span_pp 66.150
- overkill, offset sigma x4, sample 335 (fast_hot): offset +5.68 mV, readings duty_zero_pct 51.003, freq_mhz 1.315, span_pp 71.111
- overkill, offset sigma x4, sample 338 (fast_hot): offset +5.16 mV, readings duty_zero_pct 50.968, freq_mhz 1.269, span_pp 72.034
- overkill, offset sigma x4, sample 353 (fast_hot): offset +5.33 mV, readings duty_zero_pct 50.997, freq_mhz 1.286, span_pp 72.667
- overkill, offset sigma x4, sample 363 (typical): offset +5.49 mV, readings duty_zero_pct 50.924, freq_mhz 1.059, span_pp 67.779
- overkill, offset sigma x4, sample 365 (fast_hot): offset +5.08 mV, readings duty_zero_pct 50.948, freq_mhz 1.322, span_pp 73.210
- overkill, offset sigma x4, sample 401 (fast_hot): offset +4.66 mV, readings duty_zero_pct 50.890, freq_mhz 1.269, span_pp 72.932
- overkill, offset sigma x4, sample 437 (fast_hot): offset +5.51 mV, readings duty_zero_pct 50.923, freq_mhz 1.298, span_pp 71.482
- overkill, offset sigma x4, sample 444 (typical): offset -5.45 mV, readings duty_zero_pct 49.040, freq_mhz 1.018, span_pp 67.575

Transistor samples
------------------

The duty at zero input of the offset row's 40 samples (extracted core, typical, exact
edges over whole pairs) against the limit gives 0 escapes and
0 overkills.
