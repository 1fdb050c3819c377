OTA2 into R0: transconductance, swing and decision delay
* supplies and references
vavdd avdd 0 {vdd}
vmidsrc vmid 0 {vdd/2}
vthsrc vth 0 {vdd/2+0.25}
iib2 ib2 0 1u
iib3 ib3 0 1u
iib1 ib1 0 2u
iibg ibg 0 1u

* vc steps against the upper threshold: -0.3 V, +0.3 V, then -+50 mV
* 1 kOhm source, 1 ns edges
vcsrc vcs 0 pwl(0 {vdd/2-0.05} 1u {vdd/2-0.05} 1.001u {vdd/2+0.55} 2u {vdd/2+0.55} 2.001u {vdd/2+0.2}
+ 3u {vdd/2+0.2} 3.001u {vdd/2+0.3} 4u {vdd/2+0.3} 4.001u {vdd/2+0.2})
rcs vcs vc 1k
rvx vth vx 1k

* device under test with R0 and its real loads
xota2 vc vx vo ib2 avdd 0 sdm_ota
xr0 vo vmid 0 rppd w=0.5u l=120u
xota3 vmid vo vx3 ib3 avdd 0 sdm_ota3
xr1 vx3 vmid 0 rppd w=0.5u l=60u
vhold1 vc1 vmid 0
xota1 vmid vmid vo vmid vc1 avdd 0 ib1 avdd 0 sdm_ota_int
* OTA1 pair B load above, outbuf input and wiring estimate here
cvo vo 0 40f

* gm at the upper threshold, output held at vmid
vdiff vd 0 0
egp gp vth vd 0 0.5
egn gn vth vd 0 -0.5
vhold og vmid 0
xotag gp gn og ibg avdd 0 sdm_ota

.control
set num_threads=1
dc vdiff -0.02 0.02 0.001
let iog = i(vhold)
meas dc ip find iog at=0.01
meas dc im find iog at=-0.01
let gm_us = (ip-im)/0.02*1e6
echo "gm_us = $&gm_us"

tran 0.2n 5u
let vrel = v(vo)-v(vmid)
meas tran vo_lo_v find vrel at=0.95u
meas tran vo_hi_v find vrel at=1.95u
meas tran vo_mid_lo find vrel at=2.95u
meas tran vo_mid_hi find vrel at=3.95u
let vin = v(vcs)-v(vth)
meas tran td_rise trig vin val=0 rise=1 td=2.9u targ vrel val=0 rise=1 td=2.9u
meas tran td_fall trig vin val=0 fall=1 td=3.9u targ vrel val=0 fall=1 td=3.9u
let delay_rise_ns = td_rise*1e9
let delay_fall_ns = td_fall*1e9
let delay_ns = td_rise*1e9
if td_fall > td_rise
  let delay_ns = td_fall*1e9
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "vo_50mv_hi_v = $&vo_mid_hi"
echo "vo_50mv_lo_v = $&vo_mid_lo"
.endc
.end
