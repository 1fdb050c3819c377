* offset: input-referred offset of one mismatch sample, zero input then a +50 mV step for the slope
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=0
.param t_start=4u t_step=12u t_settle=2u t_stop=20u v_step=0.05
.include $ROOT/benches/harness.sp
* The post takes the dither's charge term out of each window (dc.steady_duty): a
* threshold step between a window's ends moves vc at its last rise, up to 0.08 pp
* (0.4 mV) over 8 us, and is added back from the ramps' own slopes.
Vip vip cm pwl(0 0 {t_step} 0 {t_step+10n} {v_step/2})
Vin vin cm pwl(0 0 {t_step} 0 {t_step+10n} {-v_step/2})

.tran 1n 20u 0 1n uic
.control
set num_threads=1
save v(dout) v(xdut.vc)
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout) v(xdut.vc)
.endc
.end
