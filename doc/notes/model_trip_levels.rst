Model idle frequency 3 % low
============================

What failed
-----------

The first model bench took each trip level as vc minus vmid at the moment vo crossed vmid, and
the turn of vc as the zero crossing of OTA1's current with vc forced along the ramp. At typical
the model gave 1.006 MHz against 1.037 MHz on transistors, 3 % low. A first run of the
capacitance deck had also read 4.10 pF on vc instead of 4.01 pF.

Cause
-----

vmid spikes by about 20 mV at each edge (V2 in the design review), and the spike lands on the
trip, so the trip levels read relative to the instantaneous vmid were 20 mV too close together.
vc integrates against vss, not against vmid. Also, OTA1 turns over some 20 ns, and pair B starts
to steer before vo reaches vmid. The zero crossing of the current with vc forced is not where the
two straight ramps of the real loop meet.

The capacitance error came from the small-signal input. The noise deck had been given an AC
source on the differential input, and the same fixture fed OTA1's transconductance into the
admittance at vc.

Fix
---

Trip levels are taken against the mean of vmid. The turn is found from the charge: vc is
integrated from OTA1's current through the edge, starting 80 mV ahead of the trip, and the
incoming ramp is intersected with the outgoing one. The delay runs from the trip to that corner.
The AC input is set only in the noise deck. With both changes the model is within 0.44 %
(typical), 0.48 % (slow_cold) and 0.60 % (fast_hot) of the transistors.
`signoff sim signoff/sdm.toml model --corner typical` reproduces the typical figure.
