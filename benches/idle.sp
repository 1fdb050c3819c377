* idle: idle frequency and loop delay at zero input
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.5u t_start=4u t_stop=11u tsel1=0 tsel0=0
.include $ROOT/benches/harness.sp
* The dither starts from its reset state at every enable, so the four periods counted
* here meet the same codes in every run. Their frequency is that of those codes, within
* 2.5 % of the mean over the whole cycle.
Vip vip cm 0
Vin vin cm 0

.tran 1n 11u 0 5n uic
.control
set num_threads=1
save v(dout) v(xdut.vc) v(xdut.vx) v(xdut.vmid)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout) v(xdut.vc) v(xdut.vx) v(xdut.vmid)
.endc
.end
