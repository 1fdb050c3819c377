* mode01: the loop keeps running with vc on the test pin, at the low end of mode 01's input range (0 V)
* The pin's 20 pF adds to C_int and its 1 MOhm takes up to 2 uA from vc, so the
* first ramp takes about 14 us and each period 5 to 7 us (procedure bench, three corners).
.include $ROOT/spice/sdm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_en=0.2u tsel1=0 tsel0=1 vd=0
.param t_start=40u t_stop=90u
.include $ROOT/benches/harness.sp
Vip vip cm {vd/2}
Vin vin cm {-vd/2}

.tran 2n 90u 0 5n uic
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
