Dither bench time step
======================

What failed
-----------

The first runs of ``benches/dither.sp`` let ngspice take steps of up to 5, 10 or 20 ns
between the edges of ph, to keep the run short. Every one of them stopped at typical
with "timestep too small" at or just after the start of a ph edge (0.7 us, 2.3 us, 3.75
us and others), naming en_a, or en_ab once the resets were all nmos. Those nets only
drive the gates of the reset devices. Driving them through 1 mOhm in place of 1 kOhm did
not help, and neither did rshunt, gmin, abstol, vntol, chgtol, trtol, itl4 = 50, Sparse
in place of KLU, trap in place of gear or first-order gear, a supply held from t = 0, or
local clock inverters in the dither. Taking out the DAC or the keepers, or closing the
register into a plain ring without the XOR, only moved the failure to another edge. The
sdm_phase bench ran through with a 20 ns limit. As in bench_convergence.rst, the named
node was not the cause.

Fix
---

The deck limits the step to 2 ns, as the top-level decks limit theirs to 1 ns. With a
2 ns limit the bench ran through at typical with 1 ns and 2 ns print steps, and at
typical, slow_cold and fast_hot through ``signoff sim``. A run takes about 33 s at each
corner, nearly all of it in the 50 to 60 steps that each edge of ph takes, so the pairs
are 50 ns apart and the run holds 86 pairs, a few more than the 80 that the figures
need.
