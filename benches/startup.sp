* startup: enable to the end of the first full period at zero input
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=1u tsel1=0 tsel0=0
.include $ROOT/benches/harness.sp
Vip vip cm 0
Vin vin cm 0

.tran 1n 8u 0 5n uic
.control
set num_threads=1
save v(dout) v(en) v(xdut.xbias.vg) i(vavdd) i(vdvdd)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout) v(en) v(xdut.xbias.vg) i(vavdd) i(vdvdd)
.endc
.end
