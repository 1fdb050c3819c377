* overrange: +0.45 V, beyond full scale, then back to 0 V
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=0
.param t_back=8u t_stop=16u
.include $ROOT/benches/harness.sp
Vip vip cm pwl(0 0.225 {t_back} 0.225 {t_back+10n} 0)
Vin vin cm pwl(0 -0.225 {t_back} -0.225 {t_back+10n} 0)

.tran 1n 16u 0 5n uic
.control
set num_threads=1
save v(dout)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout)
.endc
.end
