Runs at the crossings
=====================

These are single runs made outside CI while the first circuit was sized, before
``make crossings`` existed. The crossings are now run by that target, and its
results are in doc/crossings.rst. None of them failed a row or a block target.

Whole loop (``signoff sim signoff/sdm.toml idle startup --corner C --at ...``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Idle frequency
     - First period
     - Loop delay, worst
   * - ss, 85 C, 3.0 V (slow_cold with temp=85)
     - 0.899 MHz
     - 3.04 us
     - 11.8 ns
   * - ff, 85 C, 3.0 V (fast_hot with vdd=3.0)
     - 1.285 MHz
     - 2.42 us
     - 14.4 ns
   * - ff, -40 C, 3.6 V (fast_hot with temp=-40), harness shunt at 1e10
     - 1.241 MHz
     - 2.51 us
     - 13.7 ns

Blocks, from their own benches run at the crossing (the decks were the block
benches with the corner changed by hand, and were not kept):

* outbuf skew: 0.18 ns (ss, 85 C, 3.0 V), 0.17 ns (ff, -40 C, 3.6 V), 0.21 ns
  (ff, 85 C, 3.0 V), 0.23 ns (ss, -40 C, 3.6 V), against 0.5 ns.
* mux leakage: 0.32 pA (ss, 85 C), 0.044 pA (ff, -40 C), 0.68 pA (ff, 85 C, 3.0 V),
  against 100 pA.
* vmid movement for a 1 uA step: 8.6, 4.0 and 6.5 mV at the same three crossings.
* bias outputs within 1 % at all three, settling in 48 to 51 ns.
* level shifter works at all three, with dvdd removal releasing in at most 4.3 us
  (ss, 85 C).

Not run: passives against transistors (wcs passives with ff devices and the
reverse), the whole loop with dvdd absent, and the offset, INL and modulation benches
at any crossing.
