* sdm_dither testbench: R1 at each pair of periods, spread, steps and reset
.param i_r1=8u

* power-up, then en high for 66 pairs, low for 0.3 us and high for 20 pairs
vavdd avdd 0 pwl(0 0 0.1u {vdd})
ven en_src 0 pwl(0 0 0.3u 0 0.302u {vdd} 3.7u {vdd} 3.702u 0 4u 0 4.002u {vdd})
ren en_src en_a 1k
venb enb_src 0 pwl(0 0 0.1u {vdd} 0.3u {vdd} 0.302u 0 3.7u 0 3.702u {vdd} 4u {vdd} 4.002u 0)
renb enb_src en_ab 1k

* One pair every 50 ns. Two pulse trains in series, so ph stays low while en is low
* as sdm_phase holds it.
vph1 ph_mid 0 pulse(0 {vdd} 0.35u 2n 2n 23n 50n 66)
vph2 ph_src ph_mid pulse(0 {vdd} 4.05u 2n 2n 23n 50n 20)
rph ph_src ph 500
vphb0 phb_top 0 pwl(0 0 0.1u {vdd})
vphb1 phb_mid phb_top pulse(0 {-vdd} 0.35u 2n 2n 23n 50n 66)
vphb2 phb_src phb_mid pulse(0 {-vdd} 4.05u 2n 2n 23n 50n 20)
rphb phb_src phb 500

* I3 through R1 into a held vmid
vmid vmid 0 pwl(0 0 0.1u {vdd/2})
ir1 vmid vx pwl(0 0 0.1u {i_r1})

* R1's main part as in sdm.sp
XR1 vx r1m 0 rppd w=0.5u l=50.77u b=0
xdither ph phb en_a en_ab r1m vmid avdd 0 sdm_dither

* Longer steps stop the run at a ph edge (doc/notes/dither_bench_step.rst)
.tran 1n 5.05u 0 2n
.control
set num_threads=1
save v(vx) v(vmid) v(ph) v(en_a)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vx) v(vmid) v(ph) v(en_a)
.endc
.end
