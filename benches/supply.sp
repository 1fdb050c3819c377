* supply: current from avdd (with iref) and dvdd over whole periods at zero input
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u t_start=4u t_stop=10u tsel1=0 tsel0=0
.include $ROOT/benches/harness.sp
* Current over whole periods: the dither adds no static current, and its codes only
* move the period.
Vip vip cm 0
Vin vin cm 0

.tran 1n 10u 0 5n uic
.control
set num_threads=1
save v(dout) i(vavdd) i(vdvdd) i(viref)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout) i(vavdd) i(vdvdd) i(viref)
.endc
.end
