* sdm_ota: balanced OTA, the comparator (OTA2)
.subckt sdm_ota inp inn out ib avdd vss

* tail bias
* The output current is this chain's 8 uA times the output mirrors, and sdm_ota3 copies the
* chain for I3, so every device is sized for matching (1.9 % sigma, mirrors 1.6 %).
xpd ib ib avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ ib diode, 1 uA, gm/ID 5 and WL 8 um2 for 0.8 %
xpm nb ib avdd avdd sg13_hv_pmos w=4u l=4u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u $ two fingers of xpd, 2 uA into the nmos diode halves its share
xnd nb nb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ gm/ID 8.4 at 2 uA, WL 16 um2 for 1.5 %, the largest term
xnt tail nb vss vss sg13_hv_nmos w=16u l=4u ng=4 as=6.4p ad=6.4p ps=35.2u pd=35.2u $ 1:4 in fingers of xnd, Vdsat 0.19 V against 0.45 V at the lower threshold at slow_cold

* input pair
xm1 da inp tail vss sg13_hv_nmos w=20u l=0.5u ng=4 as=8p ad=8p ps=42u pd=42u $ weak inversion, gm/ID 22 for the most gain into R0
xm2 db inn tail vss sg13_hv_nmos w=20u l=0.5u ng=4 as=8p ad=8p ps=42u pd=42u $ as xm1

* loads and output mirrors
* Larger mirror gates make the loop's edges depend on the duty, and 8/1.5 um pmos with
* 6/3 um nmos mirrors cost 0.3 % of span in INL. The pmos stay at 4/1 um (1.2 %) and the
* nmos get only L=2u.
xpa da da avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ L=1u keeps the out-to-diode Vds difference below 4 mV of offset, pole near 0.7 ns
xpao out da avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 1:1 source side
xpb db db avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ as xpa
xpbo nm db avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ as xpao
xnm nm nm vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u $ gm/ID 6.4, WL 8 um2 for 1.6 % (3.4 % at 2/1 um), pole near 0.8 ns
xnmo out nm vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u $ 1:1 sink side
.ends sdm_ota
