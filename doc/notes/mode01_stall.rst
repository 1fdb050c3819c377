Loop stall in test mode 01
==========================

What failed
-----------

With vc on tpin (mode 01) and the tester's 20 pF and 1 MOhm on the pin, the loop
stopped at fast_hot for inputs at -80 mV and below. vc settled 30 mV under the upper
threshold, vo sat at vmid - 0.17 V and dout stayed low. The run is
`signoff sim signoff/sdm.toml mode01 --corner fast_hot --at vd=...`. It gave 0
periods at -150 and -80 mV, 5 at -40 mV, 6 at 0 V and 8 at +80 mV. At typical and
slow_cold the loop still ran at -80 mV.

Cause
-----

The pin takes vc/1 MOhm, about 2 uA at the upper threshold at 3.6 V, while OTA1
charges vc with I_B + gA*vin (2.8 uA at -80 mV). As vc nears vx, vo rises through
OTA2's linear range (gain gm*R0 of about 6). Pair B of OTA1 starts to steer at about
vmid - 0.2 V, before OTA3 leaves saturation and the Schmitt loop regenerates. The
charging current then falls to the pin current and the loop finds an equilibrium.

Fix
---

Mode 01 is used only from 0 to +150 mV, where the loop runs at every corner with at
least 40 mV of margin at fast_hot. The row mode01_running keeps the 0 V case at every
corner.

The circuit fix, an OTA3 with a wider input range than pair B so that the loop
regenerates before pair B moves, came later with the crossings (full_scale_stall.rst).
With ``sdm_ota3`` the loop runs in mode 01 at -80 mV at fast_hot as well (5 periods,
``signoff sim signoff/sdm.toml mode01 --corner fast_hot --at vd=-0.08``). At -150 mV
the pin still takes more than the charging current, so the allowed range stays 0 to
+150 mV.
