Step control of the whole-loop runs
===================================

What failed
-----------

Every whole-loop deck capped the transient step at 1 ns, and ngspice took one step per
nanosecond: the idle bench at typical took 12,671 accepted and 888 rejected time points and
34,439 Newton iterations for its 11 us, 75 s of CPU. With a cap of 2, 3, 5 or 20 ns the same
run stopped with "timestep too small" at 5.97, 9.31, 9.28 and 2.60 us, each time at an edge
of vo, naming node iref_src. So the cost of CI was set by a cap that a convergence failure
held down.

Cause
-----

The named node is not the cause. ngspice names the first node, in netlist order, that failed
its convergence test in the last Newton iteration, and iref_src is the first node of the
whole-loop decks whose voltage moves (the dither bench names en_a for the same reason). By the
time the step has been cut to 2.5e-20 s, every node of the circuit moves between iterations.
The last time point of a failed run took about 1,250 iterations: ngspice cut the step by 8
twelve times and gave each try about 100 iterations, and none converged, although a Newton
iteration that starts from a converged solution converges at once when the step is that
short. What the retries start from is the problem:

* The kit's device models run as compiled Verilog-A (OSDI). Their descriptors, read from
  psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi and mosvar.osdi on this machine, declare no
  limiting function and no state, so nothing limits a junction's or a channel's voltage
  from one Newton iteration to the next as SPICE's own MOSFET models do.
* ngspice evaluates an OSDI device at the previous Newton iterate (its OSDI interface and
  Newton loop, as read in ngspice's source), and after a failed try that is the failed
  iterate, not the last accepted solution.

So one step that leaps into an edge of vo, where the Schmitt loop, the squarer, the phase
divider and the dither register all switch within nanoseconds, lets Newton overshoot into
forward-biased junctions, and every shorter retry starts from there. The truncation-error
control does not prevent the leap: the regeneration grows out of a ramp whose curvature is
small, and ngspice's charge tolerance (chgtol, 1e-14 C) is larger than the charge that most
of the fast nodes move. The 1 ns cap worked because a 1 ns step never carries Newton far
from where it starts.

Neither the fixture nor the IP is at fault. The reference (5 uA, 100 MOhm, pmos clamp)
stays, and no circuit was changed for this.

What was tried
--------------

Each run is the idle bench at typical on the circuit of the dither's review (the decks
copied from a signoff run folder and run alone, one thread), with the figures from
benches/post.py. CPU times were taken with up to eight runs at once, so they are good to
about 10 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
     - Accepted, rejected points
     - Iterations
     - freq_mhz, duty_pct
   * - 1 ns cap (before)
     - ran
     - 12,671, 888
     - 34,439
     - 1.04335, 50.0283
   * - 0.5 ns cap (reference)
     - ran
     - 23,522, 807
     - 56,906
     - 1.04306, 50.0272
   * - 1 ns cap, KLU
     - ran, 14 % less CPU
     - 12,670, 891
     - 34,442
     - 1.04335, 50.0282
   * - 1 ns cap, reltol 5e-4
     - ran
     - 11,775, 414
     - 30,878
     - 1.04334, 50.0307
   * - 1.5 ns cap, KLU
     - ran
     - 9,078, 893
     - 27,909
     - 1.04385, 50.0296
   * - 2, 3, 5, 20 ns cap
     - stopped at 5.97, 9.31, 9.28, 2.60 us
     -
     -
     -
   * - 5 ns cap with 2 pF on iref_src, and 20 pF on the bias line as well
     - stopped at 3.43 and 7.90 us
     -
     -
     -
   * - 5 ns cap, no rshunt, KLU, trapezoidal, gmin 1e-15 or vntol 1e-5
     - stopped between 2.60 and 4.05 us
     -
     -
     -
   * - 5, 10, 20 ns cap, trtol 3
     - ran
     - 5,041 to 3,760, 1,434 to 1,594
     - 21,059 to 19,205
     - 1.0478 to 1.0464, 50.040 to 50.037
   * - 20 ns cap, chgtol 1e-15 (so that the step control sees the fast nodes)
     - ran here, stopped in span (slow_cold) and mode01 (slow_cold, fast_hot)
     - 4,983, 2,124
     - 23,960
     - 1.04505, 50.0314
   * - 20 ns cap, chgtol 1e-16
     - ran
     - 7,667, 3,225
     - 34,240
     - 1.04442, 50.0301
   * - a 250 MHz square-wave source (XSPICE square) whose breakpoints cap the step only
       while vc is within 50 mV of vx
     - ran
     - 15,330, 2,216
     - 47,712
     - 1.04319, 50.0280
   * - 20 ns cap, vo copied onto 1 nF
     - stopped at 3.05 us
     -
     -
     -
   * - 20 ns cap, exp(+-30 (vo - vmid)) onto 1 nF
     - ran here, stopped in mode01 at fast_hot at 15.7 us (also with 40 and 60)
     - 4,042, 1,336
     - 20,206
     - 1.04362, 50.0270
   * - 5 ns cap, exp(+-30 (vo - vmid)) onto 1 nF
     - ran, and in mode01 at fast_hot
     - 5,150, 1,174
     - 20,284
     - 1.04373, 50.0271

Looser step control (trtol) ran but moved the frequency by 0.3 to 0.4 % and the duty by 0.01
pp, because the regeneration was taken in a few long steps. Telling the step control about
the fast nodes through chgtol made it resolve every digital edge in picoseconds, which cost as
much as the cap, and still left runs that stopped.

Fix
---

The step is held short where vo moves and long where it rests. Two probes in
benches/fixture.sp copy exp(+30 (vo - vmid)) and exp(-30 (vo - vmid)) onto 1 nF each, through
behavioural current sources into 1 mOhm, so they load no node of the modulator. Their charge
grows by a factor e^(30 dV) over a step in which vo moves by dV, and the truncation-error
control keeps that factor near 1.3, so vo moves by a few millivolts a step from the moment it
leaves a rail until it settles on the other one, with the squarer, the phase divider and the
dither register switching inside that stretch. On the ramps vo rests at a rail, the probes
are flat, and the step grows to the deck's cap of 5 ns. The cap stays because a run that
approaches a threshold very slowly (mode 01 at fast_hot, vc loaded by the tester's pin)
stopped with 20 ns.

The probes need the Sparse solver. With KLU the frozen loop of muxread stopped at typical
at 0.49 us, where the squarer's output chain passes its threshold slowly during start-up,
and the same deck with Sparse ran through.

Edges stay resolved because the probes hold vo to a few millivolts a step through every
edge of dout, and dout's edge times are read by interpolation between those points.

Before and after
----------------

The table below was made on one tree (the circuit with the dither's all-zero escape), each
bench at each of its row's corners, with the 1 ns cap (before) and with the probes and the
5 ns cap (after), both with Sparse. Rows whose benches are block benches (otaint, outbuf,
lvlup, phase, dither, dither_zero, leak, and the core configuration) kept their decks and
are not in it.
