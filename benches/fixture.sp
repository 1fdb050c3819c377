* modulator fixture: supplies, reference, input network, pin loads and the DUT
* The deck drives en, tsel1, tsel0, and vip and vin around cm.
* Every run starts from a 100 ns power-up ramp with uic, because the operating point
* of the disabled circuit fails at some corners and mismatch samples. A 1 TOhm shunt
* on every node (pA at avdd) keeps floating nodes defined. Decks limit the step to
* 5 ns, and the step-control probes at the end hold it short through each edge of vo.
.option rshunt=1e12
.param t_ramp=0.1u cm_shift=0 ripple=0 f_ripple=100k t_ripple=0 step_control=1

* avdd ripple in series, for a deck that sets its amplitude after including this
* file (the last .param wins). Without it the netlist stays as it was, so the
* solver's steps and every other bench's figures do not move.
.if (ripple == 0)
Vavdd avdd 0 pwl(0 0 {t_ramp} {vdd})
.else
Vavdd avdd avdd_ripple pwl(0 0 {t_ramp} {vdd})
Vripple avdd_ripple 0 sin(0 {ripple} {f_ripple} {t_ripple})
.endif
Vdvdd dvdd 0 pwl(0 0 {t_ramp} {dvdd})

* reference: 5 uA from avdd with 100 MOhm of output resistance, and a clamp that
* gives it real compliance while the bias bank's enable switch is open (a bare
* source drives the pin to tens of volts then). Its current is metered into iref.
Vref avdd_ref 0 pwl(0 0 {t_ramp} {vdd})
Iref avdd_ref iref_src 5u
Riref avdd_ref iref_src 100meg
XMclamp avdd_ref avdd_ref iref_src avdd_ref sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Viref iref_src iref 0

Vcm cm 0 pwl(0 0 {t_ramp} {vdd/2+cm_shift})
Rip vip inp 1k
Rin vin inn 1k

* tester load on the test pin, one stdcell input on dout
Ctpin tpin 0 20p
Rtpin tpin 0 1meg
Xload dload dout dvdd 0 sg13g2_inv_1
Cload dload 0 5f

Xdut inp inn iref en tsel1 tsel0 tpin dout avdd dvdd 0 sdm

* Step control. The kit's PSP and r3_cmc models have no Newton limiting, and ngspice
* starts a retried step from the failed iterate, so one step that leaps into an edge
* of vo ends the run (doc/notes/step_control.rst). These probes put exp(+-30 (vo -
* vmid)) on 1 nF. The truncation-error control then keeps vo's change to a few mV a step
* while vo moves, and lets the step grow to the deck's limit while vo sits at either
* rail. They load no node of the modulator. A deck that sets step_control=0 after
* including this file runs without them and limits its step to 1 ns instead.
.if (step_control == 1)
Bstep_up 0 step_up I = exp(30*max(-0.8, min(0.8, v(xdut.vo,xdut.vmid))))
Rstep_up step_up 0 1m
Cstep_up step_up 0 1n
Bstep_down 0 step_down I = exp(-30*max(-0.8, min(0.8, v(xdut.vo,xdut.vmid))))
Rstep_down step_down 0 1m
Cstep_down step_down 0 1n
.endif
