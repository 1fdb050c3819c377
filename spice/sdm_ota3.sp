* sdm_ota3: threshold driver, the balanced OTA with a degenerated input pair
.subckt sdm_ota3 inp inn out ib avdd vss

* The pair must start to move vx while vo is still about 0.3 V from vmid, before OTA1's
* pair B steers, or the Schmitt loop can stall where the charging current is small
* (x = 0.8 at ss devices with bcs passives). Its output is still fully switched at the
* smallest swing of vo, so the thresholds stay at -+ I3*R1.

* tail bias, as in sdm_ota
xpd ib ib avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ ib diode, 1 uA, gm/ID 5 and WL 8 um2 for 0.8 %
xpm nb ib avdd avdd sg13_hv_pmos w=4u l=4u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u $ two fingers of xpd, 2 uA into the nmos diode
xnd nb nb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ gm/ID 8.4 at 2 uA, WL 16 um2 for 1.5 %
xnta sa nb vss vss sg13_hv_nmos w=8u l=4u ng=2 as=3.2p ad=3.2p ps=17.6u pd=17.6u $ half tail, 2 fingers of xnd, 4 uA
xntb sb nb vss vss sg13_hv_nmos w=8u l=4u ng=2 as=3.2p ad=3.2p ps=17.6u pd=17.6u $ half tail, twin of xnta

* input pair, degenerated
xm1 da inp sa vss sg13_hv_nmos w=20u l=0.5u ng=4 as=8p ad=8p ps=42u pd=42u $ as in sdm_ota
xm2 db inn sb vss sg13_hv_nmos w=20u l=0.5u ng=4 as=8p ad=8p ps=42u pd=42u $ as xm1
xrs sa sb vss rppd w=0.5u l=48u $ 25 kOhm, 4 uA across it is 0.1 V of the 0.35 V range

* loads and output mirrors, as in sdm_ota
xpa da da avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ L=1u for the Vds difference, pole near 0.7 ns
xpao out da avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 1:1 source side
xpb db db avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ as xpa
xpbo nm db avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ as xpao
xnm nm nm vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u $ gm/ID 6.4, WL 8 um2 for 1.6 %
xnmo out nm vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u $ 1:1 sink side
.ends sdm_ota3
