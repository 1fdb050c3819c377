Drawn core: OTA1 offset over a pair of swap phases with OTA2 switching vo into R0
* supplies, references and bias sinks
vavdd avdd 0 {vdd}
vmidsrc vmid 0 {vdd/2}
iib1 ib_int 0 2u
iib2 ib_ota2 0 1u

* differential input through 1 kOhm: zero, then +50 mV, then -50 mV
vdiff vd 0 pwl(0 0 3.5u 0 3.502u 0.05 5.5u 0.05 5.502u -0.05 7.5u -0.05)
ep inps vmid vd 0 0.5
en inns vmid vd 0 -0.5
rinp inps inp 1k
rinn inns inn 1k

* vx steps across vc at 1 MHz, so OTA2 itself switches vo high at 0.5 us + k us
vvx vxs vmid pulse(0.25 -0.25 0.5u 10n 10n 0.49u 1u)
rvx vxs vx 1k

* phase toggles at each rising edge of vo
vph phs 0 pulse(0 {vdd} 0.5u 1n 1n 0.999u 2u)
vphb phbs 0 pulse({vdd} 0 0.5u 1n 1n 0.999u 2u)
rph phs ph 2k
rphb phbs phb 2k

* vc held at vmid, integrating capacitor
vhold vcs vmid 0
rhold vcs vc 10
xcint vc 0 cap_cmim w=47u l=47u

* OTA3, the output buffer and the mux load vo
cvo vo 0 100f

xdut inp inn vc vx vo vmid ph phb ib_int ib_ota2 avdd 0 sdm_core

.control
set num_threads=1
save v(vo) v(vmid) i(vhold)
tran 0.5n 7.5u
let iout = i(vhold)
meas tran q_p2 integ iout from=1.5u to=2.5u
meas tran q_p3 integ iout from=2.5u to=3.5u
meas tran q_p4 integ iout from=3.5u to=4.5u
meas tran q_p5 integ iout from=4.5u to=5.5u
meas tran q_p6 integ iout from=5.5u to=6.5u
meas tran q_p7 integ iout from=6.5u to=7.5u
let vorel = v(vo)-v(vmid)
meas tran vo_hi find vorel at=1.95u
meas tran vo_lo find vorel at=2.45u
meas tran t_hi trig vorel val=0 rise=2 targ vorel val=0 fall=2
let ga = ((q_p4+q_p5)-(q_p6+q_p7))/2u/0.1
let ga_us = ga*1e6
let off_pair_mv = (q_p2+q_p3)/2u/ga*1e3
let swing_v = (vo_hi-vo_lo)/2
let vo_high_ns = t_hi*1e9
echo "ga_us = $&ga_us"
echo "off_pair_mv = $&off_pair_mv"
echo "swing_v = $&swing_v"
echo "vo_high_ns = $&vo_high_ns"
.endc
.end
