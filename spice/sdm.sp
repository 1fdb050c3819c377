* sdm: self-clocked OTA-C sigma-delta modulator, top level
.subckt sdm inp inn iref en tsel1 tsel0 tpin dout avdd dvdd vss

* control inputs to avdd
Xlvl_en en en_a en_ab avdd dvdd vss sdm_lvlup
Xlvl_s1 tsel1 s1 s1b avdd dvdd vss sdm_lvlup
Xlvl_s0 tsel0 s0 s0b avdd dvdd vss sdm_lvlup

* bias and mid supply
Xbias iref ib_int ib_ota2 ib_ota3 ib_buf en_a en_ab avdd vss sdm_bias
Xvmid vmid en_a en_ab avdd vss sdm_vmid
* R0's current steps with vo some ns before R1's steps with vx, and this cap takes the
* difference. 10 pF holds the spike to about 20 mV (40 mV with 5 pF and the plain OTA3).
XCvmid vmid vss cap_cmim w=82u l=82u

* loop
Xcore inp inn vc vx vo vmid ph phb ib_int ib_ota2 avdd vss sdm_core
Xota3 vmid vo vx ib_ota3 avdd vss sdm_ota3
* R1 sets the thresholds at vmid -+ I3*R1 = 0.25 V with I3 = 8 uA
* The dither's segment, 3.0 to 4.5 kOhm, completes R1. Over its 32 codes R1 averages
* 29.6 kOhm at typical, as the 58 um resistor alone did.
XR1 vx r1m vss rppd w=0.5u l=50.77u b=0
Xdither ph phb en_a en_ab r1m vmid avdd vss sdm_dither
* C_int: 4*C*R1*I3/I_B = 0.98 us less the early trip of the soft threshold driver, about 1.05 MHz
XCint vc vss cap_cmim w=51u l=51u
* vc clamp: en low holds vc at vss so every start ramps from the same state
XMclamp vc en_ab vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output, phase and test mux
Xbuf vo vmid sq dout en en_a en_ab ib_buf avdd dvdd vss sdm_outbuf
Xphase sq ph phb en_a en_ab avdd vss sdm_phase
Xmux vc vx vo vmid tpin s1 s1b s0 s0b avdd vss sdm_mux

* estimated wire loads between blocks
Cw_vc vc vss 40f
Cw_vx vx vss 30f
Cw_r1m r1m vss 20f
Cw_vo vo vss 40f
Cw_vmid vmid vss 60f
Cw_sq sq vss 20f
Cw_ph ph vss 40f
Cw_phb phb vss 40f
Cw_ph_dither ph vss 30f
Cw_phb_dither phb vss 30f
Cw_ib_int ib_int vss 20f
Cw_ib_ota2 ib_ota2 vss 20f
Cw_ib_ota3 ib_ota3 vss 30f
Cw_ib_buf ib_buf vss 20f
Cw_en_a en_a vss 40f
Cw_en_ab en_ab vss 40f
Cw_tpin_int tpin vss 30f
Cw_dout dout vss 10f
.ends sdm
