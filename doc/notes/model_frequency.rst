Model frequency against the transistors
=======================================

What was seen
-------------

The model reads the loop's frequency fast at most inputs. Before the dither the model bench
gave 0.60 % at 0 V and 1.34 and 1.55 % at +150 and -150 mV at fast_hot (``signoff sim
signoff/sdm.toml model --corner fast_hot``, read back from its run folder).
With the dither the bench compares all three inputs (CI run at commit 9a1aa34). The worst
came to 1.08 % at typical (+150 mV), 1.08 % at slow_cold (0 V) and 1.86 % at fast_hot
(+150 mV). At slow_cold the model reads 1.1 % fast at 0 V but 0.3 to 0.4 % slow at
-+150 mV. The duty agrees within 0.09 pp at every input.

What was checked
----------------

The periods were split into their high and low parts. At +-150 mV the slow ramp (the
smaller of OTA1's two currents) is 1.1 to 1.6 % longer on transistors than in the model,
and the fast one about 1 %. So both ramps are slow, the slow one more.

First suspect was OTA1's current during a ramp against its DC value with vc held at vmid.
In the trip run vc is forced, so OTA1's current can be read along each ramp. It falls by
about 1 % (2 % on the slowest ramp) over the last part before the trip, where vo starts
to leave full swing and pair B with it, and recovers over a few hundred nanoseconds after
the turn. The model now takes each ramp's mean current over its DC current from the trip
run (``ramp_efficiency``, 0.998 to 1.002 away from the last 80 mV, which the turn's own
charge already holds). That moved the duty error at fast_hot from 0.077 to 0.02 pp, and
the frequency by at most 0.13 % (the same run folder, parameters rebuilt offline). The capacitance on vc is also right on average over a ramp,
since the efficiency would show a difference between the AC value and the ramp's.

What is left
------------

The missing 1 to 2 % sits near the turns. The trip run measures each trip on a forced
ramp that runs on past the trip and holds, so OTA1's slow settling after a swap, which
in the loop falls on the next ramp, is not in its tables. No term for it is in the model.
The figure stays within the 5 % row at every corner.
