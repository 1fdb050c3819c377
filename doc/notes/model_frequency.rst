Model frequency against the transistors
=======================================

What was seen
-------------

The model read the loop's frequency fast at most inputs. Before the dither the model bench
gave 0.60 % at 0 V and 1.34 and 1.55 % at +150 and -150 mV at fast_hot (``signoff sim
signoff/sdm.toml model --corner fast_hot``, read back from its run folder). With the dither
the bench compares all three inputs, and the CI run at commit 9a1aa34 gave 1.08 % at
typical (+150 mV), 1.08 % at slow_cold (0 V) and 1.86 % at fast_hot (+150 mV). The duty
agreed within 0.09 pp at every input. The row model_freq_fine asks for 1 % at every corner.

The periods were split into their high and low parts. At -+150 mV the slow ramp was 1.1
to 1.6 % longer on transistors than in the model, and the fast one about 1 %. OTA1's
current during a ramp was then compared with its DC value in the trip run, where vc is
forced and OTA1's current can be read along each ramp. It falls by about 1 % (2 % on the
slowest ramp) over the last part before the trip, where vo starts to leave full swing and
pair B with it. The model takes each ramp's mean current over its DC current from the trip
run (``ramp_efficiency``), which moved the duty error at fast_hot from 0.077 to 0.02 pp and
the frequency by at most 0.13 %.

Attempt 1: OTA1's settling after a swap
---------------------------------------

The first suspect was OTA1 settling after a swap of its mirrors and half tails, which in
the loop falls on the next ramp. In the trip run's data at typical (``ramp.txt`` of a model
bench run), OTA1's current after each trip was compared with its value late in the hold
that follows. It is within 0.1 % of that value 50 ns after the trip in both swap phases,
well inside the 250 ns that the tables' turn already integrates. No settling charge is
left beyond the tables' turn, so no term was added, and the figures stayed at 1.08, 1.08
and 1.86 % (typical, slow_cold, fast_hot).

A diagnostic run of the model bench's whole-loop deck at typical (16 us with 0 V and then
+150 mV, vc, vo, vmid and the currents into vc saved, not a project bench) then showed
where the time goes. Away from the trips the ramps run within 0.1 to 0.3 % of OTA1's DC
current, and OTA1's current ahead of a trip follows the same course in time as on the
forced ramp. But with vc free the ramp slows over its last 150 ns, and vo crosses vmid
later than on a forced ramp, 2 to 3.5 mV lower in vc. Each turn cost the loop 1.6 to 3.8 ns
at 0 V and 4.4 to 7.2 ns at +150 mV more than the model, and the top turn that swaps the
phase from 1 to 0 cost about 1.2 ns more at 0 V than the one that swaps it back.

Attempt 2: the comparison window
--------------------------------

The transistor windows hold four periods from a given rise, but the model was counted
over eight periods from the same rise (``duty_and_frequency`` with its default of four
pairs). The dither's code changes every pair, so the model's last four periods met codes
that the transistors' window never saw. With four periods for both, the worst figures were
0.90 % at typical, 0.70 % at slow_cold and 1.36 % at fast_hot. These were recomputed from
the parameter files of the runs of attempt 3 with the new terms set to zero.

Attempt 3: the turns with vc free
---------------------------------

The turns are now run again with vc free (``blocks.turns``). The opened top level runs
with C_int in place and vc driven through a switch. At each of the trip run's inputs
(-200, 0 and +200 mV) vc makes two cycles, so every turn is seen in both swap phases. It
is freed 300 ns or 150 mV ahead of each expected trip and stays free until well after the
turn, and the stretches between turns are forced at four times OTA1's slope. The run takes
10 us of simulated time and 74 s at typical, against about 9 minutes for the whole bench.

From vc 80 mV ahead of each trip the model's own path is followed, and two charges are
taken from where the free vc departs from it (``blocks.free_turn``):

- The late charge. vo crosses vmid dt later than the model's trip, and the model puts the
  trip level C s_in dt further out (Q_late = C s_in dt).
- The turn charge. vc comes back 100 mV from the trip level later than the model's path
  still. The model keeps the incoming current for Q_turn/I_in beyond the loop delay, so
  the turn lies Q_turn/C further on (``loop._run_on``).

Each adds Q (1/I_in + 1/I_out) to the period. The late charge falls before the edge and
the turn charge after it, so they split the period between high and low time differently,
and with the whole sum put after the edge the duty at -150 mV was 0.25 pp off at typical.
Both are kept against slope for each swap phase of the ramp that ends at the turn. At
typical at 0 V they are 6.5 and 6.2 fC late and -1.5 and +1.4 fC of turn charge at the
upper trip (phases 0 and 1), and 3.5 fC late at the lower trip with almost no turn charge.
The turn charge at the upper trip is where the swap shows.

=========== ============================ ========= ======== ========= ==========
Corner      Run                          0 V       +150 mV  -150 mV   worst duty
=========== ============================ ========= ======== ========= ==========
typical     before (8 periods, no terms) 1.02 %    1.08 %   0.83 %    0.074 pp
typical     attempt 3                    0.00 %    0.30 %   0.07 %    0.004 pp
slow_cold   before (8 periods, no terms) 1.09 %    0.31 %   0.41 %    0.043 pp
slow_cold   attempt 3                    0.02 %    0.16 %   0.11 %    0.011 pp
fast_hot    before (8 periods, no terms) 0.98 %    1.87 %   0.21 %    0.082 pp
fast_hot    attempt 3                    0.03 %    0.38 %   0.44 %    0.037 pp
=========== ============================ ========= ======== ========= ==========

The rows of attempt 3 are the model bench's frequencies and duties at each input against
its own whole-loop run (``signoff sim signoff/sdm.toml model --corner CORNER``), whose
worst is ``freq_err_pct``. The rows before are the same runs' parameters with the new
terms set to zero, counted over eight periods as before. The late and turn charges alone, with eight periods, gave 0.50, 0.99 and 0.88 %
worst (typical, slow_cold, fast_hot), so both the window and the terms are needed.

The turn run is the only measurement of the loop's free turns, and it runs at the trip
inputs, not at the compared ones. At -+150 mV the charges are read between the slopes of
0 and -+200 mV.

So every corner is within 1 %, the worst being 0.44 % at fast_hot and -150 mV.
