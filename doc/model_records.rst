Model records
=============

This file is written by ``make records`` (model/records.py) from the model's parameters at
the typical corner and from a sweep of the model bench's block runs over supply and
temperature. Every figure here comes from the model, not from a transistor run.

Transfer curve
--------------

81 DC inputs from -200 to +200 mV give a span of 68.46 pp and an endpoint INL of
0.094 % of span.

.. list-table::
   :header-rows: 1

   * - Input (mV)
     - Duty (%)
     - INL (% of span)
   * - -200
     - 15.811
     - +0.0000
   * - -150
     - 24.328
     - -0.0605
   * - -100
     - 32.884
     - -0.0633
   * - -50
     - 41.465
     - -0.0290
   * - 0
     - 50.059
     - +0.0228
   * - 50
     - 58.648
     - +0.0685
   * - 100
     - 67.223
     - +0.0930
   * - 150
     - 75.770
     - +0.0767
   * - 200
     - 84.275
     - +0.0000

Sine
----

A -6 dBFS (100 mV) 1 kHz sine over 64 ms, counted by the 64 MHz timer over every pair of
periods, gives an SNDR of 49.5 dB in a 2 kHz band, with the input noise of the
.noise estimate added.

Idle frequency over supply and temperature
------------------------------------------

Model idle frequency in MHz, tt devices and typical passives.

.. list-table::
   :header-rows: 1

   * - avdd (V)
     - -40 °C
     - 27 °C
     - 85 °C
   * - 3.0
     - 1.038
     - 1.050
     - 1.063
   * - 3.3
     - 1.030
     - 1.042
     - 1.056
   * - 3.6
     - 1.022
     - 1.035
     - 1.049
