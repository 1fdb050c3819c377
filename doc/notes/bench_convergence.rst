Top-level bench convergence
===========================

What failed
-----------

Three separate failures stopped the whole-modulator benches before they measured
anything.

* At slow_cold the operating point at t = 0 (en low) ended in NaN on every node.
  Gmin and source stepping both failed. Later, 5 of the first 40 offset samples
  failed the same way at typical.
* The first bench reference was an ideal 5 uA source straight into iref. With en low
  the bias bank's series switch opens, and the pin went to 16 V. A pmos clamp on the
  reference was first drawn with its bulk on the pin, which forward-biased its drain
  junction and pulled iref up while the modulator ran, so no bench oscillated.
* Runs where vc approaches a threshold slowly (span at +-200 mV, mode 01, the frozen
  loop in muxread) stopped with "timestep too small". ngspice named the first node
  of the deck (seed, iref_src or iref, depending on the version of the reference),
  which sent us looking at the reference for a while. Waveforms saved up to the
  failure showed the bias bank quiet and vo in the slow regenerative part of the
  Schmitt transition. Changing the reference, gmin, abstol, vntol, pivoting, KLU and
  the integration order did not help.

Fix
---

* The harness sets rshunt = 1e12. That is at most 3.6 pA on a node, far below
  anything the benches measure (the mux leakage bench does not use the harness).
* The level shifter's trickle pull-up was a stack of four long pmos whose inner
  nodes have no defined DC level. It is now one device (lvlup_without_dvdd.rst),
  and the five failing offset samples then converged. A full run after that still
  lost one offset sample and one muxread case to the same operating-point failure,
  so every top-level deck now starts from a 100 ns ramp of all supplies with uic
  and never solves the disabled operating point. The 12-sample offset run and the
  idle, startup and muxread benches at all three corners then ran clean.
* The reference is 5 uA with 100 MOhm of output resistance and a pmos clamp to its
  own supply, bulk on the supply, so the pin sits just above avdd while en is low.
* Every top-level deck limited the transient step to 1 ns. With a 1 ns maximum step
  every failing case ran through, at every corner. That limit set the cost of every
  whole-loop run, and its cause was found later: see step_control.rst, which also
  gives the step control that replaced it.
* signoff/sdm.toml no longer sets itl4 = 100 (transient iterations per step), a
  leftover of the same search. It was not needed once the step limit and the supply
  ramp were in: the whole sign-off run and the crossings (doc/crossings.rst) ran
  without it.

Crossings
---------

At the ff, -40 C crossing the operating point still fails with rshunt = 1e12, also
with the single trickle device. A run
with rshunt = 1e10 converged (idle 1.24 MHz, first period 2.51 us, t_d at most
13.7 ns), but that shunt draws about 0.2 uA in all and slows the bias settling
figure, so the harness keeps 1e12 and the crossing runs wait for a power-up ramp
in the crossings target.
