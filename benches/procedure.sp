* procedure: the production tester's sequence in one transient
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_on=1u t_count=6u t_pos=17.5u t_neg=30.5u t_settle=3u
.param t_vx=43.5u t_vx_neg=49.5u t_vo=55.5u t_vo_neg=64.5u t_vc=72.5u t_stop=123.5u
.param t_off=1u t_edge=5n t_read=0.2u v_step=0.2 v_frozen=0.45
.include $ROOT/benches/fixture.sp
* The tester's sequence enables the loop four times, and the restart with vo loaded by the
* pin (mode 11) stopped with the step control's 5 ns steps (doc/notes/step_control.rst), so
* this deck keeps the 1 ns limit without the probes.
.param step_control=0

* Mode 01 is counted over the tester's 50 us from en. The first ramp from the clamped vc
* takes 13 to 16 us and a period 5 to 7 us, so a good part shows at least twice the limit.

* en drops for t_off before each test mode, which clamps vc and resets the phase
Ven en 0 pwl(0 0 {t_on} 0 {t_on+t_edge} {dvdd}
+ {t_vx} {dvdd} {t_vx+t_edge} 0 {t_vx+t_off} 0 {t_vx+t_off+t_edge} {dvdd}
+ {t_vo} {dvdd} {t_vo+t_edge} 0 {t_vo+t_off} 0 {t_vo+t_off+t_edge} {dvdd}
+ {t_vc} {dvdd} {t_vc+t_edge} 0 {t_vc+t_off} 0 {t_vc+t_off+t_edge} {dvdd})

* test select 00, 10, 11, 01
* tsel moves halfway through each en-low gap. Moving it with the loop running disturbs
* vc for about 13 us.
Vtsel1 tsel1 0 pwl(0 0 {t_vx+t_off/2} 0 {t_vx+t_off/2+t_edge} {dvdd}
+ {t_vc+t_off/2} {dvdd} {t_vc+t_off/2+t_edge} 0)
Vtsel0 tsel0 0 pwl(0 0 {t_vo+t_off/2} 0 {t_vo+t_off/2+t_edge} {dvdd})

* input: 0, +-v_step running, +-v_frozen in modes 10 and 11, 0 in mode 01
Vip vip cm pwl(0 0 {t_pos} 0 {t_pos+t_edge} {v_step/2}
+ {t_neg} {v_step/2} {t_neg+t_edge} {-v_step/2}
+ {t_vx} {-v_step/2} {t_vx+t_edge} {v_frozen/2} {t_vx_neg} {v_frozen/2} {t_vx_neg+t_edge} {-v_frozen/2}
+ {t_vo} {-v_frozen/2} {t_vo+t_edge} {v_frozen/2} {t_vo_neg} {v_frozen/2} {t_vo_neg+t_edge} {-v_frozen/2}
+ {t_vc} {-v_frozen/2} {t_vc+t_edge} 0)
Vin vin cm pwl(0 0 {t_pos} 0 {t_pos+t_edge} {-v_step/2}
+ {t_neg} {-v_step/2} {t_neg+t_edge} {v_step/2}
+ {t_vx} {v_step/2} {t_vx+t_edge} {-v_frozen/2} {t_vx_neg} {-v_frozen/2} {t_vx_neg+t_edge} {v_frozen/2}
+ {t_vo} {v_frozen/2} {t_vo+t_edge} {-v_frozen/2} {t_vo_neg} {-v_frozen/2} {t_vo_neg+t_edge} {v_frozen/2}
+ {t_vc} {v_frozen/2} {t_vc+t_edge} 0)

.tran 2n 123.5u 0 1n uic
.control
set num_threads=1
save v(dout) v(tpin) v(xdut.vx) v(xdut.vo) i(vavdd) i(vdvdd) i(viref)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(dout) v(tpin) v(xdut.vx) v(xdut.vo) i(vavdd) i(vdvdd) i(viref)
.endc
.end
