# sdm: self-clocked OTA-C sigma-delta modulator on IHP SG13G2

sdm turns a ±200 mV differential input into a square wave on `dout` whose duty cycle
is the period-mean input. A microcontroller's timers count its high time and period.
The modulator makes its own clock, runs from a 3.3 V analog supply with a 1.2 V core
supply for its output and control pins, and can be screened by a production tester
through one analog test pin. The main figure is an untrimmed input-referred offset of
at most 6 mV.

```
 inp ──1k──┐                                   ┌── R0 ── vmid
 inn ──1k──┤ pair A ┐                          │
           │        ├ OTA1 ── vc ──┬── (+) OTA2 ┴─ vo ──┬── outbuf ──┬── dout (dvdd, 0 while en low)
 vmid ─────┤ pair B ┘  │ │         │   (−)              │            │
 vo ───────┘     C_int │ phase   clamp  │               │            └── phase (÷2) ── OTA1 swaps
                 to vss│        (en=0)  vx ── R1 ── r1m ── dither segment ── vmid      │
                                        └──── OTA3 (− vo, + vmid)    └── 9-bit LFSR ◄──┘ (once a pair)
 iref ── bias bank ── OTA1, OTA2, OTA3, outbuf         avdd/2 ── vmid generator ── vmid
 en, tsel1, tsel0 (dvdd) ── level-up ── decode ── T-switches from vc, vx, vo ── tpin
```

## Results

Every figure below comes from `.ci/run` on a clean clone at commit ba4074d, which ran
`signoff run` on signoff/core.toml and signoff/sdm.toml. Both ended SIGNOFF PASS:
signoff/sdm.toml with its 40 rows met and its five planted faults caught, signoff/core.toml
with DRC, LVS and its row met and its planted fault caught. signoff/pending is empty. The
whole-loop rows and the model bench simulate the extracted sdm_core (capacitance only, from
build/layout/sdm_core.gds) with every other block as its schematic, the period dither
included. signoff's own table calls these rows "met on the schematic", because a
configuration of kind models judges rows on its cells' netlists. The block rows (otaint,
outbuf, lvlup, phase, dither, dither_zero) simulate schematics only. The worst value over the
corners that the row names is given, with the corner where it occurs. Corners are typical
(tt, 3.3 V, 1.2 V, 27 °C), slow_cold (ss, wcs passives, 3.0 V, 1.08 V, −40 °C) and fast_hot
(ff, bcs passives, 3.6 V, 1.32 V, 85 °C).

| Row | Bench | Limit | Result | At | View |
|---|---|---|---|---|---|
| idle_freq | idle | 0.6 to 1.5 MHz | 0.870 to 1.288 MHz | slow_cold, fast_hot | extracted core |
| duty_inl | inl | ≤ 0.5 % of span | 0.084 % | typical | extracted core |
| offset, \|mean\| + 3σ | offset | ≤ 6 mV | 2.82 mV over 40 samples (mean −0.11 mV, σ 0.90 mV) | typical | extracted core |
| mux_leakage | leak | ≤ 100 pA | 1.3 pA | fast_hot | schematic |
| first_period | startup | ≤ 5 µs | 3.36 µs | slow_cold | extracted core |
| supply_current | supply | ≤ 120 µA | 93.2 µA | typical | extracted core |
| modulation | sine | ≤ 1 pp | 0.359 pp | typical | extracted core |
| duty_span | span | 50 to 94 pp | 65.7 to 72.0 pp | slow_cold, fast_hot | extracted core |
| model_freq | model | ≤ 5 % | 0.24 %, 0.13 %, 0.40 % | typical, slow_cold, fast_hot | model against extracted core |
| model_duty | model | ≤ 1 pp | 0.004, 0.011, 0.035 pp | typical, slow_cold, fast_hot | model against extracted core |
| model_sndr (stretch) | model | ≥ 45 dB | 48.6 dB | typical | model |
| logic_bench | logic | 0 | 0 failures over 1584 windows in 27 cases | | RTL in Icarus |
| logic_reset | logic | 0 | 0 unknown outputs | | RTL in Icarus |
| flow_violations | flow | 0 | 0 | | routed, 1301 cells |
| setup_slack | flow | ≥ 0 ns | 2.79 ns | slow Liberty, 5 % derate | routed |
| hold_slack | flow | ≥ 0 ns | 0.118 ns | fast Liberty, 5 % derate | routed |

The drawn core, from the same run:

| Item | Limit | Result |
|---|---|---|
| DRC, kit deck | 0 | no violation on sdm_core, sdm_ota_int and sdm_ota |
| LVS | match | sdm_core 57 devices and 12 ports, sdm_ota_int 44 and 10, sdm_ota 12 and 6 |
| wiring capacitance (pex) | | 596 fF in sdm_core |
| core_pair_offset (core bench) | ±3 mV | −0.24 to +0.04 mV over the three corners, extracted |
| lub_max (rules bench, layout/rules.py) | ≤ 20 µm | 13.9 µm |
| wide_metal_space (rules bench, layout/rules.py) | ≥ 0 µm of margin | 0.93 µm |

The project's own rows hold the design-review cases:

| Row | Bench | Bound | Result | At |
|---|---|---|---|---|
| timer_error | model | ≤ 0.1 pp | 0.089, 0.083, 0.088 pp (1.14 pp with the dither held) | typical, slow_cold, fast_hot |
| model_freq_fine | model | ≤ 1 % | 0.24 %, 0.13 %, 0.40 % | typical, slow_cold, fast_hot |
| inl_mismatch (40 samples) | offset | ≤ 0.5 % of span | 0.069 % | typical |
| dither_distinct | dither | ≥ 24 levels in 64 pairs | 32 | every corner |
| dither_spread | dither | 2.5 to 6 % | 4.98 % | every corner |
| dither_reset | dither | 0 | 0 | every corner |
| dither_zero_escape | dither_zero | ≥ 24 levels in 64 pairs from all zeros | 31 | every corner |
| supply_ripple | ripple | ≤ 10 mV | 4.82 mV | slow_cold |
| idle_freq_mismatch (10 samples) | offset | mean ± 3σ in 0.6 to 1.5 MHz | 0.807 to 0.931 MHz, 1.207 to 1.366 MHz | slow_cold, fast_hot |
| offset_extremes (10 samples) | offset | \|mean\| + 3σ ≤ 6 mV | 2.45 mV, 2.58 mV | slow_cold, fast_hot |
| ota1_pair_offset (5 samples) | otaint | ±3 mV | −1.26 mV | typical |
| loop_delay | idle | ≤ 50 ns | 18.8 ns | fast_hot |
| dout_disabled | startup | ≤ 10 mV | 0.74 mV | fast_hot |
| disabled_current | startup | ≤ 1 µA | 0.32 µA | fast_hot |
| outbuf_skew | outbuf | ≤ 0.5 ns | 0.22 ns | slow_cold |
| outbuf_disabled | outbuf | ≤ 10 mV | 11 µV | fast_hot |
| lvlup_dvdd_removed, lvlup_dvdd_absent | lvlup | ≤ 0.1 V | 0.13 µV | fast_hot |
| phase_toggles | phase | 8 | 8 | every corner |
| mux_read_error | procedure | ≤ 20 mV | 9.26 mV | slow_cold |
| mode01_running | procedure | ≥ 2 periods | 5 | typical, slow_cold |
| procedure_steps | procedure | 0 failed steps | 0 | every corner |
| overrange_recovery | overrange | ≤ 5 µs | 3.47 µs | slow_cold |

All six planted faults were caught in the same run. One swap switch of OTA1 on the
wrong phase (tests/faults/ota1_swap_phase.patch) moved ota1_pair_offset to 190 to 271 mV.
OTA1's degeneration resistor wired to the wrong source in the layout script
(tests/faults/rdeg_wrong_source.patch) failed LVS of sdm_core. R1's main part drawn at
half its length (tests/faults/r1_half_length.patch) took the idle frequency to 1.48 to
2.21 MHz,
and the model follows it, because it reads R1 from the same netlist. A capture window
closed one rise early (tests/faults/capture_odd_count.patch) gave 2732 failures in
the logic bench. The dither's feedback taken from one stage twice
(tests/faults/dither_locked_tap.patch) left 9 levels in 64 pairs (the escape turns its
lone 1 round the register, so it no longer locks at one level), and the escape's detector
left out of the feedback (tests/faults/dither_no_escape.patch) left 1 level from all
zeros.

Other figures from the same run: duty at zero input 50.03 % (typical), idle loop delay
12.5 to 15.1 ns on average, vmid's peak deviation 20.1 to 21.0 mV, the model's first rise
after enable within 7 to 9 ns of the transistors' (the output buffer's delay, which the model
leaves out), and 68.5 pp of span at typical. The bias, vmid, ota, mode01 and muxread benches
are not used by a row, so `signoff run` leaves them out. They run with
`make sim BENCH=bias`.

## Operation

It is a Schmitt-trigger relaxation loop that is also a first-order sigma-delta loop.
OTA1 integrates the input against the fed-back output onto C_int. OTA2 compares the
integrator node `vc` with the threshold node `vx` and drives R0, which sets `vo`. OTA3
follows `vo` and drives R1, which holds `vx` at one of the thresholds vmid ± I3·R1.
Each period takes `vc` from one threshold to the other and back, so the charge into
C_int over a period is zero and the duty cycle is

    D = 1/2 + gA·vin / (2·I_B)

where gA is the transconductance of OTA1's degenerated input pair and I_B the tail of
its fully switching feedback pair. OTA1's three current mirrors and its two half tails
swap roles once per period (a divide-by-two on `vo`), so their mismatch cancels over
every pair of periods. Every duty, frequency and offset figure is taken over an even
number of periods.

The microcontroller counts dout with a 64 MHz timer. When the loop's period sits near a
whole or half number of timer cycles, the edges keep their phase against the clock and
the rounding of each edge stops averaging out: without a cure, 256 periods at zero input
read up to 1.14 pp wrong in the model, about 6 mV at the input. sdm_dither breaks that
lock. It is a 9-bit LFSR (x^9 + x^5 + 1, 511 pairs) stepped by the phase once per pair
of periods and reset by en to a non-zero state, and its low five bits switch a segment
of R1, so the thresholds and the period move over 5 % in 32 levels. Both periods of a
pair see the same code, so the swapped mirrors still cancel. A step of the thresholds
inside a short window moves that window's duty by C_int·ΔU/(2·I_B·T), up to 0.08 pp
over 8 periods. The benches that read a DC duty take that term out from vc itself
(`steady_duty` in benches/dutycycle.py), and every bench starts the LFSR from its reset
state. A register that powers up at all zeros with en already high, or is left there by a
runt edge of the phase, leaves that state at the next pair: an AOI gate forces a 1 into the
feedback while every stage holds 0, which never happens on the 511-pair cycle.

The capture counts the odd and the even periods of a window apart, and the duty is the
mean of the two ratios. The swapped mirrors make single periods alternate by a few pp
in a mismatch sample, and a count over whole pairs weights each period by its length,
which reads e²·x/(1 − x²) high. Six transistor mismatch samples at ±200 mV showed that
term, up to 0.5 pp (the formula gives about 1 pp for the worst offset sample's 8.7 pp), and
no trace of it in the mean of the two ratios (doc/notes/capture_odd_even_mean.rst).

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | core supply for dout and the control inputs |
| vss | ground | 0 V | common ground |
| inp, inn | input | avdd | differential input, ±200 mV, common mode avdd/2 − 0.4 V to avdd/2 + 0.25 V |
| iref | input | avdd | 5 µA reference current sunk into the bias bank |
| en | input | dvdd | enable, high active; low turns every current off, clamps vc, resets the phase and holds dout low |
| tsel1, tsel0 | input | dvdd | static test select: 00 off, 01 vc, 10 vx, 11 vo; changed only while en is low |
| tpin | analog | avdd | test pin, loaded by the tester with 20 pF and 1 MΩ to vss |
| dout | output | dvdd | duty-cycle output, drives one sg13g2_stdcell input |

## Blocks

| Block | File | Function |
|---|---|---|
| sdm_bias | spice/sdm_bias.sp | cascoded nmos mirror bank from iref, sinks 2 µA for OTA1 and 1 µA each for OTA2, OTA3 and the output buffer |
| sdm_ota_int | spice/sdm_ota_int.sp | OTA1, pmos pair A degenerated by one rppd, pmos pair B switching fully, three cascoded mirrors and two half tails swapped by the phase |
| sdm_ota | spice/sdm_ota.sp | OTA2, balanced OTA with an nmos pair and an 8 µA tail, its current-setting devices sized for matching |
| sdm_ota3 | spice/sdm_ota3.sp | OTA3, the same OTA with its input pair degenerated, so the Schmitt loop regenerates before OTA1's pair B steers |
| sdm_core | spice/sdm_core.sp, layout/sdm_core.py | OTA1, OTA2 and R0, drawn (see Layout) |
| sdm_vmid | spice/sdm_vmid.sp | avdd/2 from an rppd string, open-loop class-AB follower |
| sdm_mux | spice/sdm_mux.sp | T-switch test mux with decode |
| sdm_outbuf | spice/sdm_outbuf.sp | squarer, two avdd inverters, level-down and enable gate on dvdd |
| sdm_phase | spice/sdm_phase.sp | divide-by-two on the squared `vo`, reset by en |
| sdm_lvlup | spice/sdm_lvlup.sp | dvdd to avdd level shifter that reads 0 while dvdd is absent |
| sdm_dither | spice/sdm_dither.sp | period dither: 9-bit LFSR of static flops stepped by the phase, reset by en, with an escape from all zeros, its low five bits switching a binary-weighted rppd segment of R1 (4.5 to 3.0 kΩ) |
| sdm | spice/sdm.sp | top level: core, OTA3, R1, the dither, C_int, vmid decoupling, vc clamp, estimated wire loads between the blocks |

Every device is a kit device (sg13_hv in the avdd domain, sg13_lv on dvdd, rppd and
cap_cmim). Sizes come from the gm/ID, mirror-pole and inverter-delay tables that
`sizing/make_tables.py` generates from the kit's models (`make tables`).

## Layout

The devices whose matching sets the offset, OTA1, OTA2 and R0 (sdm_core), are drawn.
`make layout` runs `layout/sdm_core.py`, which places the kit's PCells with gdstk at
fixed coordinates and writes build/layout/sdm_core.gds, with sdm_ota_int.gds and
sdm_ota.gds beside it, in about a second. The GDS is built from source in CI and never
committed. Every other block stays schematic at the top level.

![sdm_core layout](doc/sdm_core_layout.png)

Each OTA is drawn as rows of one-finger devices that share diffusion, with a tie at
both ends of every row. Metal2 tracks run in the channels between the rows, and Metal3
risers join a net's tracks and take the supplies to their rails (layout/rows.py).
OTA1 (78 by 97 µm) is on the left, OTA2 (34 by 45 µm) at the lower right with R0
above it, and the core measures 115 by 97 µm.

| Matched group | Placement |
|---|---|
| pair A (xma1, xma2) | cross-coupled quad, B A over A B, four fingers a half with dummies at both ends, each half in its own n-well tied to its source |
| xrdeg | ten 23 µm rppd segments in series, centred between the halves of pair A |
| pair B (xmb1, xmb2) | A B B A in its own n-well on tb |
| half tails (xt1, xt2) | interleaved t1 t2 t2 t1 t1 t2 |
| swapped mirrors | each pair (xn1a and xn1b, xn2a and xn2b, xp3a and xp3b) side by side on a shared source, with its switches and cascodes beside it |
| OTA2 pair (xm1, xm2) | xm1 xm2 xm2 xm1 in two-finger units, dummies at the row ends |
| OTA2 mirrors and tail | xnm xnmo xnmo xnm, xpa beside xpao, xpbo beside xpb, xnd between the halves of xnt, xpd between the fingers of xpm |
| R0 | four 30 µm rppd segments in series with a dummy segment at each end |

`signoff run signoff/core.toml` (kind analog) runs the kit's KLayout DRC deck and
the LVS match on the three cells, and a short bench on the extracted sdm_core (OTA1's
offset over a pair of swap phases while OTA2 switches vo into R0). The project's own
script `layout/rules.py` measures LU.b and the wide-metal spacing rule on the core. It runs
as the bench `rules` in signoff/sdm.toml, a command bench with no cell and a no_corners
reason, because a configuration of kind analog runs only command benches that read a
netlist, and the rows lub_max and wide_metal_space hold its two figures.

## Error model

model/ holds a Python model of the loop. Each ramp of vc runs from one turn to the next trip
level at the slope that OTA1's current gives, I(vin, phase)/C. At the trip, vo crosses vmid,
dout switches and the swap phase toggles, and vc runs on at the same slope for the loop delay
before OTA1's current turns (model/loop.py). With ideal parameters it gives exactly
f = I_B/(4·C·I3·R1) and D = 1/2 + gA·vin/(2·I_B), which tests/test_model.py checks. The
period dither scales both trip levels by R1's factor at the current code. The LFSR steps at
every other rise counted from enable, so the upper level that rise r meets belongs to code
⌈(r − 1)/2⌉ and the lower level after it to code ⌈r/2⌉.

A record from enable starts with vc at vss, where en low clamps it, and the first ramp runs
with OTA1's current from a start run, so every later edge falls at the transistors' time
(doc/notes/model_start.rst). Each turn also carries two charges that a forced ramp does not
show. With vc free the ramp slows over its last 150 ns and vo crosses vmid late, which the
model takes as a late charge before the edge, and vc comes back from the trip level later
than the straight ramps give, a turn charge after it. Each adds Q·(1/I_in + 1/I_out) to the
period (doc/notes/model_frequency.rst).

The parameters come from block runs at the corner that signoff sets (model/blocks.py). The decks
include signoff's header and netlist and the top level opened at the loop nets
(model/netlist.py), so C_int, R1 and every block come from the same files as the transistor
runs. They are:

| Run | Gives |
|---|---|
| R1 and the dither alone, 72 pairs at 50 ns, 8 µA through R1 | R1 at every code, the codes a pair from reset, and from their bit stream the register's recurrence (Berlekamp-Massey), which carries the sequence over its whole 511-pair cycle |
| DC sweep of OTA1, vo held high and low, each swap phase | the current into vc against the input, 91 points from −450 to +450 mV |
| AC at vc, with and without C_int | the capacitance on vc and the part of it that is not C_int |
| vc ramped at the model's own slopes for −200, 0 and +200 mV, C_int taken out | trip levels and loop delays against slope, each ramp's mean current against OTA1's DC current, static thresholds and swing, all taken back to the dither's reset code |
| vc free through each turn at −200, 0 and +200 mV, two cycles each (10 µs) | the late and turn charges of each turn against slope, in each swap phase |
| power-up with en rising at 0.2 µs, zero input, vc free on C_int (2 µs) | OTA1's current over its DC value from enable, for the first ramp |
| .noise of OTA1 into a held vc | input-referred noise density, and the in-band noise in 2 kHz |
| .noise of a lone rppd | a check that the kit's resistor makes 4kTR in .noise |

The trip levels are taken against the mean of vmid, and the turn is the corner of the two
straight ramps that OTA1's charge gives vc through the edge (doc/notes/model_trip_levels.rst).
The model bench (`python3 -m model.bench`, bench `model`) also runs the whole loop on
transistors at 0, +150 and −150 mV. It counts dout's rises from enable there and starts the
model's window on the same rise, so both meet the same dither codes, and prints
`freq_err_pct` and `duty_err_pp`, each the worst of the three inputs, the first rise after
enable in both (`first_rise_model_us`, `first_rise_loop_us`, `first_rise_err_ns`), and the stretch figure
`sndr_db`. The SNDR comes from a −6 dBFS 1 kHz sine over 64 ms, counted by the model's own
64 MHz timer (model/timer.py) over every pair of periods, odd and even periods apart, with
the input noise of the .noise estimate added. The model's windows hold the same four periods
as the transistors' windows.

The bench also prints `timer_error_pp`, the figure of the row timer_error (model/lock.py).
The model's exact edges at zero input over whole dither cycles are stretched in time so that
the mean period is P timer cycles, for P from 43 to 107 in steps of 0.01, and windows of
256 periods are counted from 256 random rises at random clock phases, odd and even periods
apart. The figure is the worst rms error over the sweep. `timer_error_undithered_pp` is the
same sweep with the dither held at its reset code, where the count locks. The noise is an estimate. .noise sees OTA1 with its phase held, so the
flicker of its swapped mirrors counts unchopped.

Long records use the model and are make targets outside CI: `make records` writes
doc/model_records.rst (transfer curve and INL at 81 inputs, the sine's SNDR, the idle frequency
over supply and temperature, the count's error against window length), `make procedure` writes the tester's limits and
doc/procedure_results.rst, and `make datasheet` draws the plots in doc/plots/.

## Capture logic

rtl/sdm_capture.sv is the microcontroller's side. It synchronises dout into a 64 MHz clock and
counts the high time and the period over windows of 2·pairs periods. Windows are contiguous and
always hold whole pairs. The odd periods of a window (1st, 3rd, ...) are counted apart from the
even ones (2nd, 4th, ...), and software forms the duty as the mean of the two ratios:

    D = (high_odd / period_odd + high_even / period_even) / 2

model/timer.py's `duty()` does the same. OTA1's swapped mirrors make the duty alternate from one
period to the next. If it alternates as (1 + x ± e)/2, with x the normalised input and e up to
about 0.05 in the main range, the mean is exact. The ratio over a pair instead weights each period
by its length T0/(1 − (x ± e)²) and reads about e²·x/(1 − x²) high, 0.3 pp at x = 0.7 and
e = 0.047. Note that the model's own alternation (model/loop.py) scales both of OTA1's currents by
1 ± a instead. For that form the ratio over a pair is the exact one, and the mean reads
(1 + x)/2 · (1 − x·a²)/(1 − x²·a²), which is 0.16 pp low at +200 mV with a = 0.1.
tests/test_timer.py holds both cases.

| Port | Width | Direction | Description |
|---|---|---|---|
| clk | 1 | input | 64 MHz |
| rst_n | 1 | input | asynchronous reset, low active |
| en | 1 | input | counting enabled; low closes the window and clears valid and stall |
| dout | 1 | input | the modulator's output, asynchronous |
| pairs | 8 | input | pairs of periods a window, latched at each window's start; 0 stops counting |
| high_odd | 24 | output | clock cycles with dout high in the odd periods of the last window |
| period_odd | 24 | output | clock cycles in the odd periods of the last window |
| high_even | 24 | output | clock cycles with dout high in the even periods of the last window |
| period_even | 24 | output | clock cycles in the even periods of the last window |
| valid | 1 | output | one-cycle strobe when the four counts are updated |
| stall | 1 | output | dout has not risen for STALL_CYCLES, held until the next whole window closes |

Each count saturates at 2^WIDTH − 1, which at the default 24 bits a window can reach only
through periods longer than the stall limit, so no valid window is ever saturated.

stall is set when dout has not risen for STALL_CYCLES clock cycles, a parameter of 1024 cycles
(16 µs). The longest legitimate period is the idle period at the slowest corner (1/0.6 MHz),
stretched by 1/(1 − x²) at full scale with x up to about 0.8, plus up to 5 µs of over-range
recovery, which comes to 9.6 µs. The window that holds the stall is dropped and is never strobed
valid, and counting restarts at the next rise of dout. stall stays set until the next whole
window closes, and it is cleared in the cycle in which that window's valid is strobed. A loop
that the tester freezes with ±0.45 V also sets stall.

A pulse on dout shorter than one clock cycle is dropped if it falls between two clock edges. If it
straddles a clock edge, it is seen as a period of its own, and the two windows around it then
hold an odd number of the modulator's periods, which the count cannot tell.

benches/logic.py writes dout edges from the model (−200, −150, 0, +150 and +200 mV DC and a
1 kHz sine, with the duty alternating by 2 pp from period to period) and runs
rtl/sdm_capture_tb.sv in Icarus on each, at pairs 1, 2 and 8 and at differing clock phases. It
adds cases with a tenfold alternation (`Parameters.ideal(alternation=0.1)`, 10 pp at zero input)
at ±200 mV, where the ratio over a pair and the mean of the two ratios differ by 0.16 pp, and
cases with dout stuck high and stuck low for 30 µs after 40 periods. The testbench compares all
four counts of every window with the model's timer count, which drops stalled windows as the RTL
does. It also checks that stall rises as often as the case expects, that no window is strobed
while stall is set and that stall is clear at the end, and prints `failures`.
rtl/sdm_capture_reset_tb.sv checks every output for X or Z from the first reset on, and that
reset and en low clear stall, and prints `unknown_outputs`. flow/run.py runs the stock OpenROAD
flow at `$FLOW_HOME` for ihp-sg13g2 at 64 MHz with the slow and fast Liberty, then times the
routed block at each corner alone with a 5 % derate and the extracted parasitics, and prints
`violations`, `setup_slack_ns` and `hold_slack_ns`.

## Test procedure and datasheet

doc/test_procedure.rst gives the tester's sequence: the disabled current, the offset screen
from dout's duty at zero input over 1024 periods (four contiguous capture windows of 128
pairs), the span at ±200 mV, the thresholds and swing on tpin with the loop frozen by ±0.45 V,
and mode 01 at 0 V. Its limits come from the model (model/procedure_limits.json, written by
`make procedure`). The bench `procedure` runs the whole sequence on transistors in one
transient at each corner and prints every reading with its limits, and the row
procedure_steps holds the number of failed steps at 0; a failed run names its failed steps.
The same run gives the rows mux_read_error (tpin against the selected node in each frozen
state) and mode01_running. The offset screen's guard band is three times the root sum square
of the count's worst error with the dither and of the input noise, both over the screen's
1024 periods. The count's error falls from 0.089 pp at 256 periods to 0.072 pp at 1024 and
hardly further, because the dither's 1022-period cycle then meets the clock at the same
phases. doc/procedure_results.rst reports the procedure at both window lengths on 500 model
samples spread as the mismatch runs show, on 500 with four times the offset sigma, and on the
40 transistor samples of the offset row.

doc/datasheet.rst gives the pins, operating conditions and electrical characteristics, each with
its run and its view, and the plots.

## Crossings

`make crossings` runs the idle, span and startup benches of the whole loop and every
block's shortest bench (otaint, ota, outbuf, phase, lvlup, bias, vmid, leak) once at
each crossing of the specification's ranges: ss at 85 °C and 3.0 V, ff at −40 °C and
3.6 V, ff at 85 °C and 3.0 V, ss at −40 °C and 3.6 V, ss devices with bcs passives,
ff devices with wcs passives, typical devices with each passive extreme, and avdd
with dvdd absent (bench nodvdd). It is not part of CI. crossings/run.py writes
doc/crossings.rst from what signoff printed. The run at commit da91a0f met every row
at every crossing. Its first run, before the threshold driver was changed, lost the
loop at −200 mV at ss devices with bcs passives (doc/notes/full_scale_stall.rst).

## Test modes

The tester changes tsel only while en is low. Thresholds and swing are read on tpin
with the loop frozen by a ±0.45 V input (modes 10 and 11), after five time constants
of the pin load. With the loop running, vx on the loaded pin loses its hysteresis: dout
chattered at 7.7 MHz at slow_cold and the loop stopped at fast_hot (doc/test_procedure.rst). Mode 01 (vc on tpin) may be used only for inputs from 0 to +150 mV.
At −150 mV at fast_hot the 1 MΩ of the tester takes the charging current and the loop
stops, while −80 mV still runs (doc/notes/mode01_stall.rst).

## CI time

The budget of CI is CPU time, because a CI machine may have 8 cores or only 2 and one CI run
must end within 120 minutes. `.ci/run` prints both (bash's time keyword around `make test`,
which counts every process that make waits for). On a clean clone of commit ba4074d on this
8-core machine it printed `CI time: 1680.616 s wall, 10894.707 s user CPU, 67.567 s system
CPU`: 10,962 CPU-seconds against 18,823 at commit 8bcb67b, 58 % of it. The aim of 6,000
CPU-seconds was not reached. On a 2-core machine the same work comes to about 91 minutes,
inside the 120 minutes of one CI run but with little room. signoff/sdm.toml's rows took
1418 s and its faults 217 s of the wall time. The same command on a clean clone of commit 59d8195, which
changed only documents and tests, gave every figure the same and `CI time: 1664.287 s wall,
10858.424 s user CPU, 65.338 s system CPU`.

Every whole-loop run took one step per nanosecond before, because a larger step stopped with
"timestep too small". The cause is in the solver, not in the circuit or the fixture: the kit's
compiled device models have no Newton limiting, and ngspice retries a failed step from the
failed iterate (doc/notes/step_control.rst, with every setting tried and a before-and-after
table of every row). The whole-loop decks now cap the step at 5 ns, and two probes in the
fixture hold it to a few millivolts of vo a step while vo moves, so edges are resolved as
before and the ramps go in 5 ns steps. The procedure bench, whose restart into mode 11
stopped with that control, keeps the 1 ns cap. The offset bench's windows were cut from 20 to
16 µs (the first eight samples moved by at most 0.023 mV), the idle_freq_mismatch row reads
the frequency of the offset bench's zero-input window, so the 20 idle samples are no longer
run, and the rows of the mode01 and muxread benches are read from the procedure bench, which
takes the same states.

The whole-loop runs of that CI run, from `python3 benches/costs.py build/signoff/sdm` (the
decks print ngspice's `rusage` statistics). ngspice's analysis time is a wall clock: it equals
a run's CPU time only while no other run shares its core, and the CPU time of the whole run is
the one that .ci/run prints.

| Bench | Corners and samples | Runs | Accepted points | Rejected points | Iterations | Analysis time s |
| --- | --- | --- | --- | --- | --- | --- |
| offset | 40 samples at typical, 10 at slow_cold and fast_hot | 60 | 466162 | 110806 | 1842126 | 4293 |
| procedure | three corners, 1 ns cap | 3 | 393932 | 12421 | 913451 | 2316 |
| ripple | three corners | 3 | 55751 | 13601 | 221468 | 574 |
| sine | typical | 1 | 48214 | 11038 | 186685 | 466 |
| model | three corners (whole-loop run only) | 3 | 40726 | 9095 | 156233 | 395 |
| inl | typical | 1 | 33153 | 7248 | 125799 | 286 |
| span | three corners | 3 | 28365 | 4946 | 98834 | 254 |
| idle (fault r1_half_length) | three corners, planted fault | 3 | 21105 | 5867 | 90589 | 211 |
| overrange | three corners | 3 | 17251 | 3085 | 60057 | 150 |
| idle | three corners | 3 | 15651 | 3720 | 61924 | 149 |
| startup | three corners | 3 | 10639 | 2374 | 41323 | 99 |
| supply | typical | 1 | 4821 | 1120 | 19062 | 48 |
| all |  | 87 | 1135770 | 185321 | 3817551 | 9240 |

The model bench's block runs (trips, free turns, start, DC, AC and noise) and the block
benches are not in the table. The idle bench at typical took 5,156 accepted and 1,185
rejected time points and 20,306 Newton iterations, against 12,671, 888 and 34,439 with the
1 ns cap on the circuit of commit 8bcb67b: 41 % of the accepted points and 59 % of the
iterations. The offset bench's 60 samples
and the procedure bench at the 1 ns cap are the largest parts.

The bridge range (a second full scale of ±50 mV) adds, at these costs: the offset bench's
second range in each sample's transient (en low, fsel changed, en high), which about doubles
that bench, +4,300 s; the idle, startup and span benches at every corner with fsel high,
+500 s; INL and supply current at typical, +330 s; and the model bench with fsel high at
every corner, about +1,200 s with its block runs. That is about +6,300 CPU-seconds, 17,300
in all, over two hours on a 2-core machine. So the bridge range does not fit the budget as
planned. Its offset rows need a cheaper transient (for example the second range only after
the first range's zero-input window, without its slope window), or the procedure bench
needs a step control that survives its restarts.

The open items are listed in signoff/pending and printed by `make test` before the
run. The list is empty: the rule script's two rows, which stood there with a `tool:`
reason, are judged by signoff in signoff/sdm.toml as a command bench with no cell.

## Running it

The project needs the `signoff` command (installed on the team's machines), ngspice,
KLayout, Magic and netgen with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with
numpy, pytest, gdstk, matplotlib and the klayout module (requirements.txt), and for the
capture logic Icarus Verilog, Yosys and the OpenROAD flow scripts at `$FLOW_HOME`. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list (`signoff/pending`), which is printed first.

On a fresh machine two commands do everything:

    make idle          # main job: installs the Python packages, builds the layout, runs the idle bench at typical
    bash .ci/run       # installs what the checks use, then runs the tests (make test)

`make test` builds the layout, runs the measurement and layout tests
(`python3 -m pytest -q tests`) and then `signoff run`, whole, on each configuration in
signoff/ (core.toml and sdm.toml). While designing, `make sim BENCH=span
CORNER=slow_cold` runs one bench at one corner, `make layout` rebuilds the GDS,
`make layout-png` redraws doc/sdm_core_layout.png, and `make crossings` reruns the
crossings. `make records`, `make procedure` and `make datasheet` run the model's long records,
the tester's limits and the datasheet's plots. The first two run the model bench at the three
corners and over supply and temperature (about 20 minutes on 8 cores), and `make procedure`
and `make datasheet` read the mismatch samples of a whole signoff run from
`SIGNOFF_RUN` (build/signoff/sdm by default, which `make test` writes).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| benches/ | ngspice decks, the shared harness, and the duty and period measurement (`dutycycle.py`, `post.py`) |
| sizing/ | table generator and its generated tables |
| layout/ | gdstk scripts of the drawn core, the shared row module, our LU.b and wide-metal script, the PNG renderer |
| signoff/ | locked limits (copied unchanged), the modulator's and the core's configurations, pending list |
| crossings/ | configuration and runner of the crossings target |
| model/ | the error model, its block runs, the model bench, the timer count, long records, procedure limits and plots |
| rtl/ | capture logic and its two Icarus testbenches |
| flow/ | OpenROAD flow configuration, constraints and the flow script |
| tests/ | measurement, model, timer, logic and rule-script tests, hand-written inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots, test procedure, design review, changes to the plan, generated reports (crossings, model records, procedure results), design notes, layout picture |
