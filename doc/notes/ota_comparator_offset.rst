OTA2 systematic offset
======================

The first ``sdm_ota`` used 0.5 um long load and output mirrors. With the
output held at ``vmid`` and both inputs at the upper threshold (``vmid`` +
0.25 V), the output current crossed zero about 10 mV away from a zero
differential input. The swing into R0 was lopsided as well (+0.55 V and
-0.57 V at typical).

The cause is channel-length modulation. The output devices see ``vmid`` on
their drains while the diodes sit at one Vgs from their rail, and at
L = 0.5 um this is worth about 1 uA of the 8 uA tail.

The mirrors now use 1 um long devices at the same W/L. The offset dropped to
about 4 mV, the swing became symmetric (+-0.54 V at typical, +-0.51 V at
fast_hot), and the pole of each mirror stays near 0.7 ns. The remaining
offset shifts the loop thresholds a little, and the ramps between them stay
symmetric, so the duty cycle is not affected. A quick closed loop held the
duty cycle within 0.04 % of 50 % at every corner.

The nmos mirrors were later made two fingers of 2/2 um, and the tail chain longer, to
cut the mismatch of the output current (idle_freq_mismatch.rst). The pmos mirrors
stayed at 4/1 um.
