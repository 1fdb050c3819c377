* ripple: 50 mV at 100 kHz on avdd at zero input, after a +50 mV segment for the slope
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=0
.param t_start=4u t_step=10u t_settle=2u t_stop=37u v_step=0.05
.include $ROOT/benches/harness.sp

* The fixture sets the ripple off, so its amplitude follows the include. The ripple
* starts with the step to zero input and the count 2 us later, so 25 us hold two
* whole ripple cycles of whole pairs at every corner.
.param ripple=0.05 f_ripple=100k t_ripple=10u

Vip vip cm pwl(0 {v_step/2} {t_step} {v_step/2} {t_step+10n} 0)
Vin vin cm pwl(0 {-v_step/2} {t_step} {-v_step/2} {t_step+10n} 0)

.tran 1n 37u 0 5n uic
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
