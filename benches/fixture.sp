* modulator fixture: supplies, reference, input network, pin loads and the DUT
* The deck drives en, tsel1, tsel0, and vip and vin around cm.
* Every run starts from a 100 ns power-up ramp with uic, because the operating point
* of the disabled circuit fails at some corners and mismatch samples. A 1 TOhm shunt
* on every node (pA at avdd) keeps floating nodes defined. Decks keep the transient
* step at 1 ns or less: with longer steps the Newton iteration fails where the
* Schmitt loop regenerates slowly (timestep too small).
.option rshunt=1e12
.param t_ramp=0.1u cm_shift=0 ripple=0 f_ripple=100k t_ripple=0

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
