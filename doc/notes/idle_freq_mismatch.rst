Idle frequency under mismatch
=============================

The idle period is T0 = 4*C_int*R1*I3/I_B + 4*t_d, so the idle frequency follows the
ratio I_B/I3. I_B is the 4 uA feedback tail of OTA1 and I3 the 8 uA that OTA3 switches
into R1. Both currents come from the bias bank, which sinks 2 units from OTA1 and 1 unit
from each of OTA2 and OTA3, and each OTA mirrors its unit up locally. Any mismatch between
the two paths moves the frequency by the same fraction.

What failed
-----------

The row idle_freq_mismatch asks for mean -+ 3 sigma inside 0.6 to 1.5 MHz over 10
mismatch samples at slow_cold and fast_hot. With the first ``sdm_ota`` and ``sdm_bias``
the slow_cold run missed it:

.. code-block:: sh

   signoff sim signoff/sdm.toml idle --corner slow_cold --samples 10 -j 2 --out build/signoff/v1_idle_sc_before

=============================== ======= =============== ======= ======= ================
circuit                         mean    sigma           min     max     mean -+ 3 sigma
=============================== ======= =============== ======= ======= ================
first circuit, 5 pF on vmid     0.896   0.102 (11.4 %)  0.745   1.047   0.589 to 1.202
first circuit, 10 pF on vmid    0.955   0.097 (10.1 %)  0.826   1.154   0.665 to 1.245
=============================== ======= =============== ======= ======= ================

All values are in MHz. The vmid capacitor in ``sdm.sp`` went from 5 to 10 pF while
this work was going on. The second line is the first ``sdm_ota`` and ``sdm_bias``
simulated with ngspice on the ten sample decks of the slow_cold run below, so it
compares like with like.

Cause
-----

The spread came from I3, not from OTA1. Every device in the path that sets I3 was small
and ran at a high gm/ID. The hand estimate below uses sigma(I)/I = gm/ID * sigma(Vt)
with sigma(Vt) = 7 mV*um / sqrt(WL) for hv nmos and 4.5 mV*um / sqrt(WL) for hv pmos
(the beta term is below 0.3 % everywhere). For the output mirrors the frequency sees
the mean of the two signs. The sink side goes through one more mirror, so the term is
sqrt(sigma_p^2 + sigma_n^2/2).

============================= ================ ===== ========================= =====
term                          first circuit    sigma now                       sigma
============================= ================ ===== ========================= =====
bank, OTA3 unit against OTA1  1/4 um units     2.6 % 2/8 um units              1.4 %
``xpd``, local pmos diode     2/1 um, gm/ID 10 3.3 % 2/4 um, gm/ID 5           0.8 %
``xpm``, copy into nmos diode 2/1 um           3.3 % 2 fingers of 2/4 um       0.6 %
``xnd``, nmos diode           2/1 um, gm/ID 14 7.2 % 4/4 um at 2 uA, gm/ID 8.4 1.5 %
``xnt``, tail                 16/1 um          2.5 % 4 fingers of 4/4 um       0.7 %
output mirrors, both signs    4/1 and 2/1 um   2.7 % 4/1 and 2 x 2/2 um        1.6 %
OTA1 bias (not changed)       12/2 and 24/2 um 1.2 % 12/2 and 24/2 um          1.2 %
total in f                                     9.8 %                           3.1 %
============================= ================ ===== ========================= =====

The 2/1 um nmos diode at 1 uA was the largest single term. Note that the bank units
matter even though the bank is shared, because OTA1 and OTA3 take different units.

Fix
---

The current-setting devices in ``sdm_ota`` and the unit mirrors in ``sdm_bias`` were
made larger and moved to a lower gm/ID. The circuit and its ratios are the same, except
that the pmos copy now feeds 2 uA into the nmos diode and the tail is a 1:4 copy of it.
This costs 1 uA in each of OTA2 and OTA3 and halves the diode's share.

* ``sdm_bias`` uses 2/8 um units instead of 1/4 um. The W/L is unchanged, so the
  cascodes (64 times the unit's W/L) still hold the mirror drains near 0.24 V.
* The local pmos diode and its copy are 2/4 um fingers at 1 uA each (gm/ID 5).
* The nmos diode and the tail are 4/4 um fingers at 2 uA each (gm/ID 8.4 at typical).
  At slow_cold the tail of OTA2 sits at 0.45 V at the lower threshold, and its
  Vdsat of 0.19 V keeps it in saturation there.
* The pmos load and output mirrors stay at 4/1 um. The nmos mirror went from 2/1 um to
  two fingers of 2/2 um (gm/ID 6.4, pole near 0.8 ns).

The output mirrors are a compromise with the INL. A first version used 2 fingers of
4/1.5 um for the pmos and 2 fingers of 3/3 um for the nmos (1.1 % in f instead of
1.6 %), and the INL at typical went from 0.14 % to 0.44 % of span (limit 0.5 %). With
the INL deck held at -200 mV, the duty was 14.63 % against 15.22 % for the first circuit
and was steady from 6 to 28 us, so it is not a settling effect. Putting back the first
circuit's mirrors alone restored 15.20 %. The pmos mirrors alone cost 0.2 and the
nmos mirrors alone 0.3 percentage points. The larger mirror gates make the edges of the loop depend on
the duty, which shows at the end of the range where one phase lasts only about 270 ns.
With the final sizes the duty at -200 mV is 15.05 %.

Besides the input pair, each OTA has four finger sizes, one for each group of devices,
which keeps the OTA2 layout regular.

Results
-------

.. code-block:: sh

   signoff sim signoff/sdm.toml idle --corner slow_cold --samples 10 -j 2 --out build/signoff/v1_idle_sc
   signoff sim signoff/sdm.toml idle --corner fast_hot --samples 10 -j 2 --out build/signoff/v1_idle_fh
   signoff sim signoff/sdm.toml idle startup span supply --corner typical -j 2 --out build/signoff/v1_nom_typ

========== ======= ============== ======= ======= ================
corner     mean    sigma          min     max     mean -+ 3 sigma
========== ======= ============== ======= ======= ================
slow_cold  0.935   0.027 (2.9 %)  0.908   1.002   0.853 to 1.017
typical    1.096   0.028 (2.6 %)  1.068   1.165   1.012 to 1.180
fast_hot   1.313   0.030 (2.3 %)  1.284   1.387   1.222 to 1.403
========== ======= ============== ======= ======= ================

All values are in MHz, and idle_freq_mismatch is met at both of its corners. A DC
check of I_B over the hysteresis width (OTA1, the bank and OTA3 at their switched
operating points, 40 seeds) gives 3.3 % at slow_cold and 2.7 % at fast_hot, in line
with the hand estimate.

The nominal figures below come from the runs above and from
``signoff sim signoff/sdm.toml startup span supply --corner slow_cold -j 2 --out
build/signoff/v1_nom_sc`` and the same at fast_hot (``v1_nom_fh``). The first
circuit's frequency and loop delay in parentheses were simulated with ngspice on the
same decks.

======================= ============== ============== ============== ============
figure                  typical        slow_cold      fast_hot       row
======================= ============== ============== ============== ============
idle frequency (MHz)    1.101 (1.093)  0.941 (0.936)  1.317 (1.208)  0.6 to 1.5
loop delay, max (ns)    21.9 (11.2)    14.9 (16.2)    23.0 (21.6)    at most 50
first period (us)       2.79           3.01           2.52           at most 5
duty span (pp)          69.7           66.7           73.6           50 to 94
supply current (uA)     92.8           89.1           97.3           at most 120
======================= ============== ============== ============== ============

The loop delay is the time from the crossing to the top of vc, which is flat, so it
scatters by several ns from one edge to the next. The INL at typical is 0.22 % of span
(``signoff sim signoff/sdm.toml inl --corner typical -j 1 --out build/signoff/v1_inl``).
The ``ota`` testbench (``--out build/signoff/v1_ota_typical`` and the like) reads a
decision delay of 5.7 to 6.1 ns against 5.3 ns before, and a swing into R0 of +0.50 and
-0.50 V at typical and +0.46 and -0.47 V at fast_hot. That still switches pair B of
OTA1 fully.

Note that the nominal frequency at fast_hot rose from 1.21 to 1.32 MHz. The first
circuit's I3 was 8.6 to 9.2 uA instead of 8 uA, because its 1 um tail gained current
from the Vds difference to its diode. The 4 um tail now gives 8.1 to 8.2 uA. If more
margin to 1.5 MHz is wanted at fast_hot, R1 or C_int in ``sdm.sp`` can be raised by a
few percent.

Later changes
-------------

After these runs OTA3 became its own degenerated block, ``sdm_ota3``, with the same
bias chain and mirrors, and C_int grew to 51 by 51 um (full_scale_stall.rst). With
both, 10 samples gave 0.831 to 0.891 MHz at slow_cold (sigma 0.020 MHz, 2.3 %) and
1.248 to 1.324 MHz at fast_hot (sigma 0.025 MHz, 1.9 %), so mean -+ 3 sigma spans
0.80 to 1.35 MHz (``signoff sim signoff/sdm.toml idle --corner fast_hot,slow_cold
--samples 10 -j 4 --out build/signoff/lead_mm``, with the drawn core extracted). The
figures of the sign-off run are in the README.
