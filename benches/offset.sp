* offset: input-referred offset of one mismatch sample, zero input then a +50 mV step for the slope
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=0
.param t_start=4u t_step=9u t_settle=2u t_stop=16u v_step=0.05
.include $ROOT/benches/harness.sp
* The post takes the dither's charge term out of each window (dc.steady_duty): a
* threshold step between a window's ends moves vc at its last rise, up to 0.08 pp
* (0.4 mV) over 8 us, and is added back from the ramps' own slopes. Each window holds
* at least two pairs. Read over 4 to 9 us and 14 to 19 us of the earlier 20 us run, the
* first eight samples came within 0.023 mV of their 8 us and 6 us windows.
Vip vip cm pwl(0 0 {t_step} 0 {t_step+10n} {v_step/2})
Vin vin cm pwl(0 0 {t_step} 0 {t_step+10n} {-v_step/2})

.tran 1n 16u 0 5n uic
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
