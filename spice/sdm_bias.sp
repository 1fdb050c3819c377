* cascoded nmos mirror bank from iref, gated by en_a
.subckt sdm_bias iref ib_int ib_ota2 ib_ota3 ib_buf en_a en_ab avdd vss

* Each mirror and its cascode share the one gate line vg. The cascode runs at 64x the
* mirror's W/L, so the mirror drain sits near 0.24 V and the outputs comply down to
* about 0.5 V without a second bias line. The units are 2/8 um (WL 16 um2, about 1.1 %
* sigma each) because the ratio of OTA1's 2 units to OTA3's 1 unit sets the idle frequency.

* enable
xmsw iref en_a vg vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drops under 10 mV at 5 uA
xmoff vg en_ab vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only discharges vg

* input diode, 5 units
xmcin vg vg sin vss sg13_hv_nmos w=80u l=1u ng=5 as=17.6p ad=17.6p ps=98.2u pd=98.2u $ 5 cascode units, gm/ID 24, L for 0.6 % over 0.6 to 2.3 V
xmin sin vg vss vss sg13_hv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=16.4u pd=16.4u $ 5 units, gm/ID 6 at 1 uA each

* ib_int, 2 units
xmcint ib_int vg sint vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ 2 cascode units
xmint sint vg vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units

* ib_ota2, 1 unit
xmcota2 ib_ota2 vg sota2 vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 1 cascode unit
xmota2 sota2 vg vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit

* ib_ota3, 1 unit
xmcota3 ib_ota3 vg sota3 vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 1 cascode unit
xmota3 sota3 vg vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit

* ib_buf, 1 unit
xmcbuf ib_buf vg sbuf vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 1 cascode unit
xmbuf sbuf vg vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit
.ends sdm_bias
