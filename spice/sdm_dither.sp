* period dither, a 9-bit LFSR stepped by ph that switches segments of R1
.subckt sdm_dither ph phb en_a en_ab r1m vmid avdd vss

* Taps at stages 5 and 9 (x^9 + x^5 + 1) give 511 pairs. Every stage is a static
* master-slave flop, because ph can stop for as long as the loop is frozen. The master is
* open while ph is low, and sdm_phase holds ph low while en is low, so the reset device
* forces the slave's input node. The reset state 101000111 (stages 1 to 9) is not the
* all-zero lock-up state and walks all 32 codes in its first 64 pairs. A register that
* powers up at all zeros with en high, or is left there by a runt edge of ph, leaves it
* through the escape below the feedback XOR.

* stage 1, DAC bit 0
xtm1n x phb m1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ master TG, unit
xtm1p x ph m1 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim1n mb1 m1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim1p mb1 m1 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm1n m1 mb1 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, a ninth of the TG's W/L so every write wins
xkm1p m1 mb1 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts1n mb1 ph s1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ slave TG, unit
xts1p mb1 phb s1 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis1n q1 s1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis1p q1 s1 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks1n s1 q1 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks1p s1 q1 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs1 s1 en_ab vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 1, 9x the keeper's W/L

* stage 2, DAC bit 1
xtm2n q1 phb m2 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm2p q1 ph m2 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim2n mb2 m2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim2p mb2 m2 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm2n m2 mb2 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm2p m2 mb2 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts2n mb2 ph s2 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts2p mb2 phb s2 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis2n q2 s2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis2p q2 s2 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks2n s2 q2 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks2p s2 q2 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs2 s2 en_a avdd avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 0, 9x the keeper's W/L

* stage 3, DAC bit 2
xtm3n q2 phb m3 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm3p q2 ph m3 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim3n mb3 m3 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim3p mb3 m3 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm3n m3 mb3 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm3p m3 mb3 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts3n mb3 ph s3 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts3p mb3 phb s3 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis3n q3 s3 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis3p q3 s3 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks3n s3 q3 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks3p s3 q3 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs3 s3 en_ab vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 1

* stage 4, DAC bit 3
xtm4n q3 phb m4 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm4p q3 ph m4 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim4n mb4 m4 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim4p mb4 m4 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm4n m4 mb4 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm4p m4 mb4 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts4n mb4 ph s4 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts4p mb4 phb s4 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis4n q4 s4 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis4p q4 s4 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks4n s4 q4 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks4p s4 q4 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs4 s4 en_a avdd avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 0

* stage 5, DAC bit 4, feedback tap
xtm5n q4 phb m5 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm5p q4 ph m5 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim5n mb5 m5 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim5p mb5 m5 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm5n m5 mb5 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm5p m5 mb5 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts5n mb5 ph s5 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts5p mb5 phb s5 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis5n q5 s5 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis5p q5 s5 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks5n s5 q5 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks5p s5 q5 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs5 s5 en_a avdd avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 0

* stage 6
xtm6n q5 phb m6 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm6p q5 ph m6 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim6n mb6 m6 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim6p mb6 m6 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm6n m6 mb6 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm6p m6 mb6 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts6n mb6 ph s6 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts6p mb6 phb s6 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis6n q6 s6 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis6p q6 s6 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks6n s6 q6 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks6p s6 q6 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs6 s6 en_a avdd avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 0

* stage 7
xtm7n q6 phb m7 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm7p q6 ph m7 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim7n mb7 m7 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim7p mb7 m7 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm7n m7 mb7 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm7p m7 mb7 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts7n mb7 ph s7 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts7p mb7 phb s7 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis7n q7 s7 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis7p q7 s7 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks7n s7 q7 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks7p s7 q7 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs7 s7 en_ab vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 1

* stage 8
xtm8n q7 phb m8 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm8p q7 ph m8 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim8n mb8 m8 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim8p mb8 m8 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm8n m8 mb8 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm8p m8 mb8 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts8n mb8 ph s8 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts8p mb8 phb s8 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis8n q8 s8 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis8p q8 s8 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks8n s8 q8 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks8p s8 q8 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs8 s8 en_ab vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 1

* stage 9, feedback tap
xtm9n q8 phb m9 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtm9p q8 ph m9 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xim9n mb9 m9 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xim9p mb9 m9 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xkm9n m9 mb9 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xkm9p m9 mb9 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xts9n mb9 ph s9 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xts9p mb9 phb s9 avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xis9n q9 s9 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xis9p q9 s9 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xks9n s9 q9 vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xks9p s9 q9 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xrs9 s9 en_ab vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset to 1

* feedback, x = q5 xor q9z, where q9z = q9 or (every stage 0)
xinvn q9b q9 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter
xinvp q9b q9 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos
xtxan x s5 q9z vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG, passes q9z while q5 is 0
xtxap x q5 q9z avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG
xtxbn x q5 q9b vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG, passes q9b while q5 is 1
xtxbp x s5 q9b avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit TG

* All-zero escape. The XOR passes q9z only while q5 is 0, so q9z = q9 or (q1 to q4 and q6
* to q8 all 0) forces a 1 into stage 1 exactly when every stage holds 0, and equals q9 in
* every other state: the 511-state cycle never reaches all zeros and is unchanged. One
* static AOI gate, zb = not(q9 or s1.s2.s3.s4.s6.s7.s8), on the slaves' complement
* nodes s (s = not q), and an inverter. 18 devices; a NOR of nine with an OR after it
* would take 24. Speed does not matter: q9z has the rest of a loop period to settle
* before ph rises, and the chain has no fight, so every device is the unit size except
* where noted.
xzq9n zb q9 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit, pulls zb low while q9 is 1
xza1n zb s1 za1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit, chain of seven, on only at all zeros
xza2n za1 s2 za2 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit, a 7-stack still falls in ns
xza3n za2 s3 za3 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xza4n za3 s4 za4 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xza6n za4 s6 za6 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xza7n za6 s7 za7 vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xza8n za7 s8 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xzq9p zp q9 avdd avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit, in series with the bank below
xzo1p zb s1 zp avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit, bank of seven in parallel
xzo2p zb s2 zp avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xzo3p zb s3 zp avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xzo4p zb s4 zp avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xzo6p zb s6 zp avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xzo7p zb s7 zp avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xzo8p zb s8 zp avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit
xzin q9z zb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ unit inverter, as xis9, so the XOR writes stage 1 as before
xzip q9z zb avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 2.5x nmos, as xis9

* R1 segment, 4.5 kOhm with every bit 0 and 3.0 kOhm with every bit 1. The branches
* together are twice xrb, so the segment's conductance moves by half at most and its 32
* levels stay within 10 % of evenly spaced; bunched levels leave the count locking.
xrb r1m vmid vss rppd w=0.5u l=8.59u b=0 $ 4.5 kOhm
xr0 r1m n0 vss rppd w=0.5u l=549.2u b=0 $ 279 kOhm, 62 times xrb
xr1 r1m n1 vss rppd w=0.5u l=274.4u b=0 $ 139.5 kOhm
xr2 r1m n2 vss rppd w=0.5u l=137.1u b=0 $ 69.75 kOhm
xr3 r1m n3 vss rppd w=0.5u l=68.40u b=0 $ 34.9 kOhm
xr4 r1m n4 vss rppd w=0.5u l=34.06u b=0 $ 17.4 kOhm

* The switches sit at vmid, where an hv pmos has 4 to 9 times the on-resistance of an
* nmos of the same size and would take only a seventh off it in a transmission gate, so
* they are nmos alone. Each has 0.5 um fingers in its branch's binary ratio, 7.4 to
* 7.8 kOhm a finger over the corners, so every branch keeps its weight and the spread
* shrinks by about 3 %.
xsw0 n0 q1 vmid vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger, under 3 % of xr0
xsw1 n1 q2 vmid vss sg13_hv_nmos w=1u l=0.45u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 2 fingers
xsw2 n2 q3 vmid vss sg13_hv_nmos w=2u l=0.45u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u $ 4 fingers
xsw3 n3 q4 vmid vss sg13_hv_nmos w=4u l=0.45u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ 8 fingers
xsw4 n4 q5 vmid vss sg13_hv_nmos w=8u l=0.45u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 fingers

.ends sdm_dither
