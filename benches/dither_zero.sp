* sdm_dither testbench: R1 at each pair of periods from an all-zero register, en high from power-up
.param i_r1=8u

* Supplies, vmid and I3 are up and en is high from t = 0, so no reset ever reaches the
* register. The .ic lines below hold every stage's master and slave at the all-zero state
* (q = m = 0, s = mb = avdd) for the operating point, without uic as in benches/dither.sp;
* the transient then starts from that state with ph low and the masters open.
vavdd avdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en_a 1k
venb enb_src 0 0
renb enb_src en_ab 1k

* One pair every 50 ns from 50 ns on, as in benches/dither.sp
vph ph_src 0 pulse(0 {vdd} 50n 2n 2n 23n 50n 66)
rph ph_src ph 500
vphb0 phb_top 0 {vdd}
vphb phb_src phb_top pulse(0 {-vdd} 50n 2n 2n 23n 50n 66)
rphb phb_src phb 500

* I3 through R1 into a held vmid
vmid vmid 0 {vdd/2}
ir1 vmid vx {i_r1}

* R1's main part as in sdm.sp
XR1 vx r1m 0 rppd w=0.5u l=50.77u b=0
xdither ph phb en_a en_ab r1m vmid avdd 0 sdm_dither

* all-zero register
.ic v(xdither.m1)=0 v(xdither.mb1)={vdd} v(xdither.s1)={vdd} v(xdither.q1)=0
.ic v(xdither.m2)=0 v(xdither.mb2)={vdd} v(xdither.s2)={vdd} v(xdither.q2)=0
.ic v(xdither.m3)=0 v(xdither.mb3)={vdd} v(xdither.s3)={vdd} v(xdither.q3)=0
.ic v(xdither.m4)=0 v(xdither.mb4)={vdd} v(xdither.s4)={vdd} v(xdither.q4)=0
.ic v(xdither.m5)=0 v(xdither.mb5)={vdd} v(xdither.s5)={vdd} v(xdither.q5)=0
.ic v(xdither.m6)=0 v(xdither.mb6)={vdd} v(xdither.s6)={vdd} v(xdither.q6)=0
.ic v(xdither.m7)=0 v(xdither.mb7)={vdd} v(xdither.s7)={vdd} v(xdither.q7)=0
.ic v(xdither.m8)=0 v(xdither.mb8)={vdd} v(xdither.s8)={vdd} v(xdither.q8)=0
.ic v(xdither.m9)=0 v(xdither.mb9)={vdd} v(xdither.s9)={vdd} v(xdither.q9)=0

* Longer steps stop the run at a ph edge (doc/notes/dither_bench_step.rst)
.tran 1n 3.35u 0 2n
.control
set num_threads=1
save v(vx) v(vmid) v(ph) v(en_a)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vx) v(vmid) v(ph) v(en_a)
.endc
.end
