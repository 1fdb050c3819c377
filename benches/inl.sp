* inl: duty over nine DC inputs from -200 to +200 mV, one staircase transient
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=0
.param t_first=4u t_level=8u t_settle=2u v_first=-0.2 v_step=0.05 levels=9
.include $ROOT/benches/harness.sp
* The post takes the dither's charge term out of each level's window (dc.steady_duty),
* so a threshold step between the window's ends, up to 0.15 pp in one pair, does not
* bend the transfer wherever the codes fall.
Vip vip cm pwl(0 {(v_first+0*v_step)/2}
+ {t_first+1*t_level} {(v_first+0*v_step)/2}
+ {t_first+1*t_level+10n} {(v_first+1*v_step)/2}
+ {t_first+2*t_level} {(v_first+1*v_step)/2}
+ {t_first+2*t_level+10n} {(v_first+2*v_step)/2}
+ {t_first+3*t_level} {(v_first+2*v_step)/2}
+ {t_first+3*t_level+10n} {(v_first+3*v_step)/2}
+ {t_first+4*t_level} {(v_first+3*v_step)/2}
+ {t_first+4*t_level+10n} {(v_first+4*v_step)/2}
+ {t_first+5*t_level} {(v_first+4*v_step)/2}
+ {t_first+5*t_level+10n} {(v_first+5*v_step)/2}
+ {t_first+6*t_level} {(v_first+5*v_step)/2}
+ {t_first+6*t_level+10n} {(v_first+6*v_step)/2}
+ {t_first+7*t_level} {(v_first+6*v_step)/2}
+ {t_first+7*t_level+10n} {(v_first+7*v_step)/2}
+ {t_first+8*t_level} {(v_first+7*v_step)/2}
+ {t_first+8*t_level+10n} {(v_first+8*v_step)/2})
Vin vin cm pwl(0 {-(v_first+0*v_step)/2}
+ {t_first+1*t_level} {-(v_first+0*v_step)/2}
+ {t_first+1*t_level+10n} {-(v_first+1*v_step)/2}
+ {t_first+2*t_level} {-(v_first+1*v_step)/2}
+ {t_first+2*t_level+10n} {-(v_first+2*v_step)/2}
+ {t_first+3*t_level} {-(v_first+2*v_step)/2}
+ {t_first+3*t_level+10n} {-(v_first+3*v_step)/2}
+ {t_first+4*t_level} {-(v_first+3*v_step)/2}
+ {t_first+4*t_level+10n} {-(v_first+4*v_step)/2}
+ {t_first+5*t_level} {-(v_first+4*v_step)/2}
+ {t_first+5*t_level+10n} {-(v_first+5*v_step)/2}
+ {t_first+6*t_level} {-(v_first+5*v_step)/2}
+ {t_first+6*t_level+10n} {-(v_first+6*v_step)/2}
+ {t_first+7*t_level} {-(v_first+6*v_step)/2}
+ {t_first+7*t_level+10n} {-(v_first+7*v_step)/2}
+ {t_first+8*t_level} {-(v_first+7*v_step)/2}
+ {t_first+8*t_level+10n} {-(v_first+8*v_step)/2})

.tran 1n 76u 0 5n uic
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
