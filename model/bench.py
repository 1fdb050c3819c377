"""The model bench: block runs, the model, and the whole loop on transistors at the same corner.

Run by signoff as a command bench (python3 -m model.bench). It prints the agreement figures,
the model's SNDR and the parameters, and writes them to params.json in $SIGNOFF_DIR.
"""

import math
import os
import sys

import numpy as np

from . import blocks, lock, loop, netlist, spectrum

ROOT = netlist.ROOT
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dutycycle as dc  # noqa: E402

COMPARED = (0.0, 0.15, -0.15)
BAND = 2e3
WINDOW = {"t_start": 4e-6, "t_pos": 9.5e-6, "t_neg": 20e-6, "t_settle": 2.5e-6, "t_stop": 30.5e-6}


def transistor_loop(corner):
    """Duty, frequency and first rise from enable of the whole modulator at 0, +150 and -150 mV DC,
    and the time from enable to the first rise of dout.

    Each window holds four whole periods. The rise that opens it, counted from enable, gives the
    model the same dither codes.
    """
    w = WINDOW
    t_en = blocks.ENABLE
    deck = f"""\
.include {corner.header}
.include {corner.netlist}
.include {blocks.STDCELL}
.include {ROOT}/spice/sdm.sp
.param t_en={t_en:.4g} tsel1=0 tsel0=0
.include {ROOT}/benches/harness.sp
Vip vip cm pwl(0 0 {w['t_pos']:.4g} 0 {w['t_pos'] + 10e-9:.4g} 0.075 {w['t_neg']:.4g} 0.075 {w['t_neg'] + 10e-9:.4g} -0.075)
Vin vin cm pwl(0 0 {w['t_pos']:.4g} 0 {w['t_pos'] + 10e-9:.4g} -0.075 {w['t_neg']:.4g} -0.075 {w['t_neg'] + 10e-9:.4g} 0.075)
.tran 1n {w['t_stop']:.4g} 0 5n uic
.control
set num_threads=1
save v(dout) v(en)
run
rusage accept rejected totiter time
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(dout) v(en)
.endc
"""
    blocks.run(corner, "loop", deck)
    wave, _ = blocks.table(corner, "loop.txt", ["v(dout)", "v(en)"])
    level = corner.dvdd / 2
    enable = blocks.rising_crossing(wave["time"], wave["v(en)"], level)
    windows = [(w["t_start"], w["t_pos"]), (w["t_pos"] + w["t_settle"], w["t_neg"]),
               (w["t_neg"] + w["t_settle"], w["t_stop"])]
    rises = dc.crossings(wave["time"], wave["v(dout)"], level, rising=True)
    rises = rises[rises > enable]
    if not len(rises):
        raise dc.WaveformError("dout never rises after enable")
    results = []
    for start, stop in windows:
        periods = dc.whole_periods(wave["time"], wave["v(dout)"], level, start, stop, count=4)
        first = int(np.count_nonzero(rises <= periods.starts[0] + 1e-12))
        results.append((periods.duty, periods.frequency, first))
    return results, rises[0] - enable


def parameters(corner):
    factors, resistance = blocks.dither(corner)
    vin, up, down = blocks.ota1_currents(corner)
    c_vc, c_cap = blocks.capacitance(corner)
    upper, lower, static = blocks.trips(corner, c_vc, c_cap, vin, up, down, factors)
    upper, lower = blocks.turns(corner, c_vc, vin, up, down, upper, lower, factors)
    start = blocks.start(corner, c_vc, vin, up)
    frequency, density = blocks.noise(corner)
    in_band = blocks.band_noise(frequency, density, 10, BAND)
    params = loop.Parameters(c_vc, vin, up, down, upper, lower, in_band / math.sqrt(BAND - 10), corner.name,
                             factors, start)
    params.check()
    return params, static, c_cap, in_band, float(np.interp(1e3, frequency, density)), resistance


def main():
    try:
        corner = blocks.Corner()
        params, static, c_cap, in_band, density, resistance = parameters(corner)
        ratio, _ = blocks.rppd_noise_ratio(corner)
        if not 0.8 < ratio < 1.25:
            raise blocks.BlockError(f"rppd makes {ratio:.3g} times its thermal noise in .noise, so no noise "
                                    "figure can be trusted")
        with open(os.path.join(corner.folder, "params.json"), "w") as handle:
            handle.write(params.to_json())

        if os.environ.get("MODEL_BLOCKS_ONLY"):
            # long records over supply and temperature take the parameters alone, with the
            # frequency averaged over whole cycles of the dither
            rises, _ = lock.idle_edges(params)
            whole = 2 * len(params.dither) * 3
            dc.figure("model_freq_mhz", whole / (rises[whole] - rises[0]) / 1e6)
            return 0
        measured, first_rise_loop = transistor_loop(corner)
        # four periods, as the transistor windows hold
        modelled = [loop.duty_and_frequency(params, vin, pairs=2, first_rise=first)
                    for vin, (_, _, first) in zip(COMPARED, measured)]
        first_rise_model = loop.dout_edges(params, 0.0, 2 * first_rise_loop + 2e-6).rises[0]
        sndr = spectrum.sndr(params, seed=1)
        locked, locked_at = lock.worst(loop.Parameters(**{**vars(params), "dither": np.ones(1)}))
        dithered, dithered_at = lock.worst(params)
    except (blocks.BlockError, loop.ParameterError, netlist.NetlistError, dc.WaveformError, lock.LockError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    dc.figure("freq_err_pct", max(abs(m[1] - t[1]) / t[1] for m, t in zip(modelled, measured)) * 100)
    dc.figure("duty_err_pp", max(abs(m[0] - t[0]) for m, t in zip(modelled, measured)) * 100)
    dc.figure("sndr_db", sndr)
    dc.figure("first_rise_model_us", first_rise_model * 1e6)
    dc.figure("first_rise_loop_us", first_rise_loop * 1e6)
    dc.figure("first_rise_err_ns", abs(first_rise_model - first_rise_loop) * 1e9)
    dc.figure("timer_error_pp", dithered)
    dc.figure("timer_error_at_cycles", dithered_at)
    dc.figure("timer_error_undithered_pp", locked)
    dc.figure("timer_error_undithered_at_cycles", locked_at)
    for vin, (duty_model, freq_model), (duty_loop, freq_loop, first) in zip(COMPARED, modelled, measured):
        tag = f"{'m' if vin < 0 else 'p'}{abs(round(vin * 1e3)):03d}"
        dc.figure(f"model_duty_{tag}_pct", duty_model * 100)
        dc.figure(f"loop_duty_{tag}_pct", duty_loop * 100)
        dc.figure(f"model_freq_{tag}_mhz", freq_model / 1e6)
        dc.figure(f"loop_freq_{tag}_mhz", freq_loop / 1e6)
        dc.figure(f"window_rise_{tag}", first)
    dc.figure("dither_spread_pct", (resistance.max() - resistance.min()) / resistance.mean() * 100)
    dc.figure("dither_levels", len(np.unique(np.round(resistance, 1))))

    zero = int(np.argmin(np.abs(params.vin)))
    i_b = (params.i_up[:, zero].mean() + params.i_down[:, zero].mean()) / 2
    g_a = np.gradient(params.i_up.mean(axis=0), params.vin)[zero]
    dc.figure("c_vc_pf", params.c_int * 1e12)
    dc.figure("c_int_pf", c_cap * 1e12)
    dc.figure("i_b_ua", i_b * 1e6)
    dc.figure("g_a_us", g_a * 1e6)
    for name, value in static.items():
        dc.figure(f"{name}_mv", value * 1e3)
    middle = len(params.upper.slope) // 2
    dc.figure("trip_hi_mv", params.upper.level[middle] * 1e3)
    dc.figure("trip_lo_mv", params.lower.level[middle] * 1e3)
    dc.figure("td_up_ns", params.upper.delay[middle] * 1e9)
    dc.figure("td_down_ns", params.lower.delay[middle] * 1e9)
    dc.figure("ramp_efficiency_up", params.upper.efficiency[middle])
    dc.figure("ramp_efficiency_down", params.lower.efficiency[middle])
    for side, trip in (("up", params.upper), ("down", params.lower)):
        for phase in (0, 1):
            dc.figure(f"late_{side}_ph{phase}_fc", trip.late[phase, middle] * 1e15)
            dc.figure(f"turn_charge_{side}_ph{phase}_fc", trip.charge[phase, middle] * 1e15)
    dc.figure("noise_uv", in_band * 1e6)
    dc.figure("noise_1khz_nv", density * 1e9)
    dc.figure("rppd_noise_ratio", ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
