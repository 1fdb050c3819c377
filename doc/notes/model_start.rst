Model start from the vc clamp
=============================

What failed
-----------

The model used to begin every record at a lower turn, as if the loop had always been
running. From enable its first rise came 0.48 us later at typical, while the transistors
take 2.09 us, because en low clamps vc at vss and the first ramp must climb from there to
the upper trip. Every later edge of a record that runs from enable sat about 1.6 us early
in the model, and a time-varying input met other dither codes there than on transistors.

Fix
---

A record from enable now starts with vc at vss (``loop.Start``, used by ``dout_edges``
when the record begins at rise 1). The first ramp runs with OTA1's current from a block
run (``blocks.start``), which is the opened top level from power-up with en rising at
0.2 us, zero input and vc free on C_int. It stops before vc comes within 200 mV of vmid,
so it holds the bias and vmid coming up and OTA1's output leaving vss but none of the
droop ahead of the trip. The table is OTA1's current over its DC value in 10 ns steps from
enable, with the settled vmid. From the end of the table the ramp runs as any other ramp.
At other inputs the same factor is applied against time to the DC current at that input.

At typical the table shows what the loop does in its first microsecond. For about 250 ns
OTA1 gives no current while its bias line charges. The bias then overshoots, and OTA1 gives
up to 1.75 times its DC current near 360 ns, settling to its DC value by 0.6 us. Against a
ramp at the DC current from enable, the first rise comes 193 ns later.

Results
-------

The model bench prints the first rise after enable in the model
(``first_rise_model_us``), in its own whole-loop run (``first_rise_loop_us``, en rising
at 0.2 us as in the block run) and the difference (``first_rise_err_ns``).

========== ========== ========== ==========
Corner     Model      Loop       Difference
========== ========== ========== ==========
typical    2.079 us   2.088 us   8.4 ns
slow_cold  2.168 us   2.175 us   7.5 ns
fast_hot   1.962 us   1.970 us   8.8 ns
========== ========== ========== ==========

These come from ``signoff sim signoff/sdm.toml model --corner CORNER``. The block run
takes about 2 us of simulated time and 14 s at typical.

The model's edges are the crossings of vo through vmid, and dout follows them through the
output buffer, 8.6 ns later at typical in a diagnostic run of the bench's loop deck that
saved both (see model_frequency.rst). The difference is that delay. It shifts every edge
alike, so periods and duty do not see it.

The startup bench (``signoff sim signoff/sdm.toml startup --corner typical``) raises en
1 us after the supplies and reads ``first_edge_us`` = 2.119 us, 32 ns later than the
model bench's loop with en at 0.2 us. So the first rise depends on what the circuit did
while disabled, by a few tens of nanoseconds. A first version of the block run held the
input's common mode at avdd/2 from t = 0 while the benches ramp it with the supplies, and
its first rise came 15 ns late. The model's block fixture now ramps it too.
