Model records
=============

This file is written by ``make records`` (model/records.py) from the model's parameters at
the typical corner and from a sweep of the model bench's block runs over supply and
temperature. Every figure here comes from the model, not from a transistor run.

Transfer curve
--------------

81 DC inputs from -200 to +200 mV give a span of 68.45 pp and an endpoint INL of
0.085 % of span.

.. list-table::
   :header-rows: 1

   * - Input (mV)
     - Duty (%)
     - INL (% of span)
   * - -200
     - 15.812
     - +0.0000
   * - -150
     - 24.326
     - -0.0615
   * - -100
     - 32.879
     - -0.0669
   * - -50
     - 41.457
     - -0.0358
   * - 0
     - 50.046
     - +0.0128
   * - 50
     - 58.634
     - +0.0580
   * - 100
     - 67.208
     - +0.0835
   * - 150
     - 75.756
     - +0.0705
   * - 200
     - 84.264
     - +0.0000

Sine
----

A -6 dBFS (100 mV) 1 kHz sine over 64 ms, counted by the 64 MHz timer over every pair of
periods, odd and even periods apart, gives an SNDR of 47.4 dB in a 2 kHz band, with the
input noise of the .noise estimate added (noise seed 1; other seeds move it by about 1 dB).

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
     - 1.039
     - 1.051
     - 1.065
   * - 3.3
     - 1.031
     - 1.043
     - 1.057
   * - 3.6
     - 1.024
     - 1.036
     - 1.050

Timer count against window length
---------------------------------

Worst rms error of the 64 MHz count at zero input, odd and even periods apart, over idle
periods from 43 to 107 timer cycles in 0.01-cycle steps, 256 clock phases and window starts
each, in pp of duty.

.. list-table::
   :header-rows: 1

   * - Periods
     - Dither running
     - Dither held at its reset code
   * - 8
     - 0.412
     - 1.163
   * - 16
     - 0.303
     - 1.163
   * - 32
     - 0.213
     - 1.163
   * - 64
     - 0.153
     - 1.163
   * - 128
     - 0.120
     - 1.163
   * - 256
     - 0.086
     - 1.163
   * - 512
     - 0.065
     - 1.163
