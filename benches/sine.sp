* sine: per-period duty against period-mean input, 20 kHz sine of 150 mV amplitude, two cycles
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=0
.param t_start=4u t_stop=104u
.include $ROOT/benches/harness.sp
* The dither changes its code at every other rise, and the first period after a change
* carries C_int*dU/(2*I_B*T) of it, up to about 0.4 pp in one period. The codes are the
* same in every run, as the dither starts from its reset state.
Vip vip cm sin(0 0.075 20k {t_start})
Vin vin cm sin(0 -0.075 20k {t_start})

.tran 1n 104u 0 5n uic
.control
set num_threads=1
save v(dout) v(vip) v(vin)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout) v(vip) v(vin)
.endc
.end
