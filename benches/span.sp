* span: duty at -200 mV and +200 mV DC
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=0
.param t_start=4u t_step=14u t_settle=3u t_stop=27u
.include $ROOT/benches/harness.sp
* The post takes the dither's charge term out of both windows (dc.steady_duty), up to
* 0.07 pp over 10 us.
Vip vip cm pwl(0 -0.1 {t_step} -0.1 {t_step+10n} 0.1)
Vin vin cm pwl(0 0.1 {t_step} 0.1 {t_step+10n} -0.1)

.tran 1n 27u 0 5n uic
.control
set num_threads=1
save v(dout) v(xdut.vc)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout) v(xdut.vc)
.endc
.end
