* muxread: thresholds and swing on the test pin with the loop frozen by a +-0.45 V input
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=1 tsel0=0 vd=0.45 t_read=10u
.include $ROOT/benches/harness.sp
Vip vip cm {vd/2}
Vin vin cm {-vd/2}

.tran 2n 10u 0 5n uic
.control
set num_threads=1
save v(tpin) v(xdut.vx) v(xdut.vo) v(xdut.vmid)
* each run opens a new plot, so measures are kept as variables

* vx, loop frozen high then low
alterparam tsel1=1
alterparam tsel0=0
alterparam vd=0.45
reset
run
rusage accept rejected totiter time
meas tran pin_a find v(tpin) at=10u
set pin_a_v = "$&pin_a"
meas tran node_a find v(xdut.vx) at=10u
set node_a_v = "$&node_a"
meas tran mid_a find v(xdut.vmid) at=10u
set mid_a_v = "$&mid_a"
alterparam vd=-0.45
reset
run
rusage accept rejected totiter time
meas tran pin_b find v(tpin) at=10u
set pin_b_v = "$&pin_b"
meas tran node_b find v(xdut.vx) at=10u
set node_b_v = "$&node_b"
meas tran mid_b find v(xdut.vmid) at=10u
set mid_b_v = "$&mid_b"

* vo, loop frozen high then low
alterparam tsel0=1
alterparam vd=0.45
reset
run
rusage accept rejected totiter time
meas tran pin_c find v(tpin) at=10u
set pin_c_v = "$&pin_c"
meas tran node_c find v(xdut.vo) at=10u
set node_c_v = "$&node_c"
meas tran mid_c find v(xdut.vmid) at=10u
set mid_c_v = "$&mid_c"
alterparam vd=-0.45
reset
run
rusage accept rejected totiter time
meas tran pin_d find v(tpin) at=10u
set pin_d_v = "$&pin_d"
meas tran node_d find v(xdut.vo) at=10u
set node_d_v = "$&node_d"
meas tran mid_d find v(xdut.vmid) at=10u
set mid_d_v = "$&mid_d"

let thr_lo = ($pin_a_v - $mid_a_v) * 1e3
let thr_hi = ($pin_b_v - $mid_b_v) * 1e3
let swing_hi = ($pin_c_v - $mid_c_v) * 1e3
let swing_lo = ($pin_d_v - $mid_d_v) * 1e3
let thr_lo_err = ($pin_a_v - $node_a_v) * 1e3
let thr_hi_err = ($pin_b_v - $node_b_v) * 1e3
let swing_hi_err = ($pin_c_v - $node_c_v) * 1e3
let swing_lo_err = ($pin_d_v - $node_d_v) * 1e3
echo "thr_lo_mv = $&thr_lo"
echo "thr_hi_mv = $&thr_hi"
echo "swing_hi_mv = $&swing_hi"
echo "swing_lo_mv = $&swing_lo"
echo "thr_lo_err_mv = $&thr_lo_err"
echo "thr_hi_err_mv = $&thr_hi_err"
echo "swing_hi_err_mv = $&swing_hi_err"
echo "swing_lo_err_mv = $&swing_lo_err"

.endc
.end
