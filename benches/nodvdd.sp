* nodvdd: avdd up with the core supply absent, the IP must stay off
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.5u tsel1=0 tsel0=0
.include $ROOT/benches/harness.sp
Vip vip cm 0
Vin vin cm 0

.tran 1n 8u 0 5n uic
.control
set num_threads=1
save v(dout) v(tpin) v(xdut.en_a) v(xdut.vc) i(vavdd)
run
rusage accept rejected totiter time
meas tran i_avdd avg i(vavdd) from=4u to=8u
meas tran dout_max max v(dout) from=1u to=8u
meas tran tpin_max max v(tpin) from=1u to=8u
meas tran en_a_max max v(xdut.en_a) from=4u to=8u
meas tran vc_max max v(xdut.vc) from=4u to=8u
let avdd_ua = -i_avdd*1e6
let dout_mv = dout_max*1e3
let tpin_mv = tpin_max*1e3
echo "avdd_ua = $&avdd_ua"
echo "dout_mv = $&dout_mv"
echo "tpin_mv = $&tpin_mv"
echo "en_a_v = $&en_a_max"
echo "vc_v = $&vc_max"
.endc
.end
