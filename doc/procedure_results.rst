Test procedure on model and transistor samples
==============================================

This file is written by ``make procedure`` (model/procedure.py) from the model's
parameters at typical, slow_cold, fast_hot and from the mismatch samples of the signoff
run in ``build/signoff/sdm``.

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
     - 20
     - 0
     - 20

- overkill, offset sigma x4, sample 13 (slow_cold): offset +5.69 mV, readings duty_zero_pct 50.909, freq_mhz 0.866, span_pp 66.722
- overkill, offset sigma x4, sample 49 (slow_cold): offset -5.42 mV, readings duty_zero_pct 49.032, freq_mhz 0.881, span_pp 66.514
- overkill, offset sigma x4, sample 76 (slow_cold): offset +5.91 mV, readings duty_zero_pct 51.020, freq_mhz 0.866, span_pp 67.044
- overkill, offset sigma x4, sample 88 (slow_cold): offset -5.59 mV, readings duty_zero_pct 49.057, freq_mhz 0.861, span_pp 67.010
- overkill, offset sigma x4, sample 128 (fast_hot): offset +5.20 mV, readings duty_zero_pct 50.919, freq_mhz 1.304, span_pp 71.126
- overkill, offset sigma x4, sample 131 (fast_hot): offset -5.11 mV, readings duty_zero_pct 49.108, freq_mhz 1.282, span_pp 71.462
- overkill, offset sigma x4, sample 132 (typical): offset +5.99 mV, readings duty_zero_pct 51.053, freq_mhz 1.065, span_pp 69.241
- overkill, offset sigma x4, sample 167 (fast_hot): offset +4.84 mV, readings duty_zero_pct 50.908, freq_mhz 1.261, span_pp 72.512
- overkill, offset sigma x4, sample 207 (typical): offset +5.15 mV, readings duty_zero_pct 50.935, freq_mhz 1.018, span_pp 70.180
- overkill, offset sigma x4, sample 225 (typical): offset -5.17 mV, readings duty_zero_pct 49.099, freq_mhz 1.058, span_pp 68.986
- overkill, offset sigma x4, sample 226 (slow_cold): offset +5.09 mV, readings duty_zero_pct 50.892, freq_mhz 0.873, span_pp 67.357
- overkill, offset sigma x4, sample 257 (fast_hot): offset +5.71 mV, readings duty_zero_pct 51.003, freq_mhz 1.309, span_pp 73.709
- overkill, offset sigma x4, sample 261 (typical): offset +5.54 mV, readings duty_zero_pct 50.945, freq_mhz 1.064, span_pp 68.763
- overkill, offset sigma x4, sample 275 (fast_hot): offset +5.65 mV, readings duty_zero_pct 51.039, freq_mhz 1.290, span_pp 72.373
- overkill, offset sigma x4, sample 299 (fast_hot): offset +5.53 mV, readings duty_zero_pct 50.949, freq_mhz 1.313, span_pp 71.651
- overkill, offset sigma x4, sample 320 (fast_hot): offset +5.50 mV, readings duty_zero_pct 50.952, freq_mhz 1.258, span_pp 70.237
- overkill, offset sigma x4, sample 329 (fast_hot): offset -5.34 mV, readings duty_zero_pct 48.983, freq_mhz 1.271, span_pp 73.695
- overkill, offset sigma x4, sample 371 (fast_hot): offset -5.88 mV, readings duty_zero_pct 48.917, freq_mhz 1.291, span_pp 70.705
- overkill, offset sigma x4, sample 372 (typical): offset -5.92 mV, readings duty_zero_pct 48.956, freq_mhz 1.037, span_pp 66.459
- overkill, offset sigma x4, sample 479 (fast_hot): offset +5.24 mV, readings duty_zero_pct 50.990, freq_mhz 1.293, span_pp 73.270

Transistor samples
------------------

The duty at zero input of the offset row's 40 samples (extracted core, typical, exact
edges over whole pairs) against the limit gives 0 escapes and
0 overkills.
