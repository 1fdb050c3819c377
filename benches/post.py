"""Figures from the modulator benches' waveforms: python3 benches/post.py BENCH (run by the sign-off tool)."""

import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import dutycycle as dc  # noqa: E402
from model import loop  # noqa: E402

INL_INPUTS = [-0.2 + 0.05 * k for k in range(9)]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise dc.WaveformError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def schedule(folder):
    """The .param lines of the deck that the run used, for the names the post needs."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise dc.WaveformError(f"no deck {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)(?=\s|$)", line[6:]):
                    try:
                        values[name] = spice_number(value)
                    except dc.WaveformError:
                        pass
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise dc.WaveformError(f"deck lacks .param {', '.join(missing)}")
    return [values[name] for name in names]


def load(folder, dvdd):
    wave = dc.read_waveform(os.path.join(folder, "wave.txt"))
    if "v(dout)" not in wave:
        raise dc.WaveformError("wave.txt has no v(dout)")
    return wave, dvdd / 2


def idle(folder, values):
    t_start, t_stop, dvdd = need(values, "t_start", "t_stop", "dvdd")
    wave, level = load(folder, dvdd)
    periods = dc.whole_periods(wave["time"], wave["v(dout)"], level, t_start, t_stop, count=4)
    dc.figure("freq_mhz", periods.frequency / 1e6)
    dc.figure("duty_pct", periods.duty * 100)
    delays = dc.turn_delays(wave["time"], wave["v(xdut.vc)"], wave["v(xdut.vx)"], t_start, t_stop)
    mean, worst = float(np.mean(delays)), float(np.max(delays))
    dc.figure("td_ns", mean * 1e9)
    dc.figure("td_max_ns", worst * 1e9)
    end = periods.starts[0] + periods.lengths.sum()
    spike = dc.peak_deviation(wave["time"], wave["v(xdut.vmid)"], periods.starts[0], end)
    dc.figure("vmid_peak_mv", spike * 1e3)

    # the dither's steps of the thresholds, over every whole period after t_start
    every = dc.whole_periods(wave["time"], wave["v(dout)"], level, t_start, t_stop)
    gap = dc.hysteresis(every, wave["time"], wave["v(xdut.vx)"])
    dc.figure("hysteresis_mv", float(np.mean(gap)) * 1e3)
    dc.figure("dither_step_mv", float(np.max(np.abs(np.diff(gap)))) * 1e3)
    dc.figure("dither_spread_pct", float(np.ptp(gap) / np.mean(gap)) * 100)


def startup(folder, values):
    t_en, dvdd = need(values, "t_en", "dvdd")
    wave, level = load(folder, dvdd)
    time = wave["time"]
    enable = dc.crossings(time, wave["v(en)"], level, rising=True)
    if len(enable) != 1:
        raise dc.WaveformError(f"en rises {len(enable)} times")
    rises = dc.crossings(time, wave["v(dout)"], level, rising=True)
    rises = rises[rises > enable[0]]
    if len(rises) < 2:
        raise dc.WaveformError(f"dout rises {len(rises)} times after enable, need 2")
    before = (time > t_en / 2) & (time < enable[0])
    dc.figure("first_period_us", (rises[1] - enable[0]) * 1e6)
    dc.figure("first_edge_us", (rises[0] - enable[0]) * 1e6)
    dc.figure("dout_before_en_mv", float(np.max(np.abs(wave["v(dout)"][before]))) * 1e3)
    # The bank's gate line carries no loop ripple; 1.5 mV on it (gm/ID about 6) is
    # about 1 % of every bias current.
    bias = wave["v(xdut.xbias.vg)"]
    dc.figure("bias_settle_us", dc.settling_time(time, bias, enable[0], 1.5e-3) * 1e6)
    drawn = -dc.mean_over(time, wave["i(vavdd)"] + wave["i(vdvdd)"], t_en / 2, enable[0] - 10e-9)
    dc.figure("disabled_ua", abs(drawn) * 1e6)


def supply(folder, values):
    t_start, t_stop, dvdd = need(values, "t_start", "t_stop", "dvdd")
    wave, level = load(folder, dvdd)
    periods = dc.whole_periods(wave["time"], wave["v(dout)"], level, t_start, t_stop, count=4)
    begin = periods.starts[0]
    end = begin + periods.lengths.sum()
    analog = -dc.mean_over(wave["time"], wave["i(vavdd)"], begin, end)
    digital = -dc.mean_over(wave["time"], wave["i(vdvdd)"], begin, end)
    reference = dc.mean_over(wave["time"], wave["i(viref)"], begin, end)
    dc.figure("avdd_ua", analog * 1e6)
    dc.figure("dvdd_ua", digital * 1e6)
    dc.figure("iref_ua", reference * 1e6)
    dc.figure("total_ua", (analog + digital + reference) * 1e6)


def duty_between(wave, level, start, stop):
    return dc.whole_periods(wave["time"], wave["v(dout)"], level, start, stop)


def steady(wave, periods):
    """Duty of whole periods less the dither's charge term (dc.steady_duty)."""
    if "v(xdut.vc)" not in wave:
        raise dc.WaveformError("wave.txt has no v(xdut.vc)")
    return dc.steady_duty(periods, wave["time"], wave["v(xdut.vc)"])


def steady_between(wave, level, start, stop):
    return steady(wave, duty_between(wave, level, start, stop))


def span(folder, values):
    t_start, t_step, t_settle, t_stop, dvdd = need(values, "t_start", "t_step", "t_settle", "t_stop", "dvdd")
    wave, level = load(folder, dvdd)
    low = steady_between(wave, level, t_start, t_step)
    high = steady_between(wave, level, t_step + t_settle, t_stop)
    dc.figure("duty_neg_pct", low * 100)
    dc.figure("duty_pos_pct", high * 100)
    dc.figure("span_pp", (high - low) * 100)


def inl(folder, values):
    t_first, t_level, t_settle, v_first, v_step, levels, dvdd = need(
        values, "t_first", "t_level", "t_settle", "v_first", "v_step", "levels", "dvdd")
    wave, level = load(folder, dvdd)
    inputs, duties = [], []
    for index in range(int(levels)):
        begin = t_first + index * t_level
        duties.append(steady_between(wave, level, begin + t_settle, begin + t_level))
        inputs.append(v_first + index * v_step)
    error, width = dc.endpoint_inl(inputs, duties)
    for value, duty in zip(inputs, duties):
        dc.figure(f"duty_{'m' if value < 0 else 'p'}{abs(round(value * 1e3)):03d}_pct", duty * 100)
    dc.figure("span_pp", width * 100)
    dc.figure("inl_pct", error * 100)


def offset(folder, values):
    t_start, t_step, t_settle, t_stop, v_step, dvdd = need(
        values, "t_start", "t_step", "t_settle", "t_stop", "v_step", "dvdd")
    wave, level = load(folder, dvdd)
    zero_periods = duty_between(wave, level, t_start, t_step)
    zero = steady(wave, zero_periods)
    stepped = steady_between(wave, level, t_step + t_settle, t_stop)
    slope = (stepped - zero) / v_step
    if slope <= 0:
        raise dc.WaveformError(f"duty falls with input (slope {slope:.4g} per volt)")
    dc.figure("duty_zero_pct", zero * 100)
    dc.figure("slope_pct_per_mv", slope * 100 / 1e3)
    dc.figure("offset_mv", (zero - 0.5) / slope * 1e3)
    dc.figure("freq_mhz", zero_periods.frequency / 1e6)

    # The sample's mirror alternation, and the INL that it gives each way of counting. Whether it
    # acts on the input's current or on the fed-back one is not known from one input, so the worse
    # of the two forms is taken.
    alternation = dc.alternation(zero_periods)
    dc.figure("alternation_pp", alternation * 100)
    pair_count, odd_even = 0.0, 0.0
    for form in ("offset", "gain"):
        pooled, separate = loop.transfer_with_alternation(slope, alternation, INL_INPUTS, form)
        pair_count = max(pair_count, dc.endpoint_inl(INL_INPUTS, pooled)[0] * 100)
        odd_even = max(odd_even, dc.endpoint_inl(INL_INPUTS, separate)[0] * 100)
    dc.figure("inl_pair_count_pct", pair_count)
    dc.figure("inl_odd_even_pct", odd_even)


def ripple(folder, values):
    t_start, t_step, t_settle, t_stop, v_step, f_ripple, dvdd = need(
        values, "t_start", "t_step", "t_settle", "t_stop", "v_step", "f_ripple", "dvdd")
    wave, level = load(folder, dvdd)
    stepped = duty_between(wave, level, t_start, t_step).duty
    periods = duty_between(wave, level, t_step + t_settle, t_stop)

    # back-to-back pairs, as the capture logic counts them
    starts = periods.starts[::2]
    lengths = periods.lengths.reshape(-1, 2).sum(axis=1)
    duties = periods.highs.reshape(-1, 2).sum(axis=1) / lengths

    # The mean is the constant of a fit of a constant and a sine at the ripple frequency
    # to the pairs. That is the mean over whole ripple cycles, without the error of a
    # window of pairs that cannot end exactly on a cycle.
    cycles = (starts[-1] + lengths[-1] - starts[0]) * f_ripple
    if cycles < 1:
        raise dc.WaveformError(f"the pairs from {starts[0]:.4g} s span less than one ripple cycle")
    phase = 2 * np.pi * f_ripple * (starts + lengths / 2)
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    weight = np.sqrt(lengths / lengths.mean())
    fit = np.linalg.lstsq(basis * weight[:, None], duties * weight, rcond=None)[0]
    mean = float(fit[0])

    # The zero-input reference of the slope is the ripple's own mean, which the ripple
    # leaves in place, so the part's offset stays out of the slope.
    slope = (stepped - mean) / v_step
    if slope <= 0:
        raise dc.WaveformError(f"duty falls with input (slope {slope:.4g} per volt)")
    errors = (duties - 0.5) / slope
    dc.figure("pairs", len(duties))
    dc.figure("cycles", cycles)
    dc.figure("slope_pct_per_mv", slope * 100 / 1e3)
    dc.figure("mean_mv", (mean - 0.5) / slope * 1e3)
    dc.figure("peak_mv", float(np.max(np.abs(errors))) * 1e3)


def sine(folder, values):
    t_start, t_stop, dvdd = need(values, "t_start", "t_stop", "dvdd")
    wave, level = load(folder, dvdd)
    periods = duty_between(wave, level, t_start, t_stop)
    differential = wave["v(vip)"] - wave["v(vin)"]
    inputs = [dc.mean_over(wave["time"], differential, start, start + length)
              for start, length in zip(periods.starts, periods.lengths)]
    duties = periods.highs / periods.lengths
    error, slope, _ = dc.fitted_track_error(inputs, duties)
    dc.figure("periods", periods.count)
    dc.figure("slope_pct_per_mv", slope * 100 / 1e3)
    dc.figure("track_err_pp", error * 100)


def mode01(folder, values):
    t_start, t_stop, dvdd = need(values, "t_start", "t_stop", "dvdd")
    wave, level = load(folder, dvdd)
    rises = dc.crossings(wave["time"], wave["v(dout)"], level, rising=True)
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    dc.figure("periods", max(len(rises) - 1, 0))
    if len(rises) >= 3:
        periods = duty_between(wave, level, t_start, t_stop)
        dc.figure("duty_pct", periods.duty * 100)
        dc.figure("freq_mhz", periods.frequency / 1e6)


def overrange(folder, values):
    t_back, t_stop, dvdd = need(values, "t_back", "t_stop", "dvdd")
    wave, level = load(folder, dvdd)
    time, dout = wave["time"], wave["v(dout)"]
    frozen = (time > t_back / 2) & (time < t_back)
    if frozen.sum() < 2:
        raise dc.WaveformError("no samples while the input is beyond full scale")
    dc.figure("frozen_dout_v", float(np.mean(dout[frozen])))
    rises = dc.crossings(time, dout, level, rising=True)
    rises = rises[rises > t_back]
    if len(rises) < 2:
        raise dc.WaveformError(f"dout rises {len(rises)} times after the input returns, need 2")
    dc.figure("recovery_us", (rises[1] - t_back) * 1e6)
    periods = dc.whole_periods(time, dout, level, rises[0], t_stop, count=4)
    dc.figure("duty_after_pct", periods.duty * 100)


READINGS = ("thr_lo_err_mv", "thr_hi_err_mv", "swing_hi_err_mv", "swing_lo_err_mv")


def muxread(folder, values):
    readings = dc.log_figures(os.path.join(folder, "run.log"), READINGS)
    error, _ = dc.worst_deviation([readings[name] for name in READINGS], [0.0] * len(READINGS))
    dc.figure("read_err_mv", error)


# R1 levels closer than this share of their mean count as one; the dither's smallest step is 0.06 %
LEVEL_TOLERANCE = 2e-4
DITHER_PAIRS = 64
RESET_PAIRS = 16


def pair_levels(time, value, ph, level, start, stop):
    """Mean of value late in each pair from start, over 60 to 95 % of it; a rising edge of ph ends a pair."""
    rises = dc.crossings(time, ph, level, rising=True)
    edges = np.concatenate(([start], rises[(rises > start) & (rises < stop)]))
    return np.array([dc.mean_over(time, value, begin + 0.6 * (end - begin), begin + 0.95 * (end - begin))
                     for begin, end in zip(edges[:-1], edges[1:])])


def distinct_levels(values, tolerance):
    """Groups of values that lie within tolerance of their sorted neighbours."""
    return 1 + int(np.sum(np.diff(np.sort(values)) > tolerance))


def r1_trace(folder, values):
    """Time, ph, en_a, R1 and the logic threshold from a dither deck's run."""
    vdd, current = need(values, "vdd", "i_r1")
    wave = dc.read_waveform(os.path.join(folder, "wave.txt"))
    lacking = [name for name in ("v(vx)", "v(vmid)", "v(ph)", "v(en_a)") if name not in wave]
    if lacking:
        raise dc.WaveformError(f"wave.txt has no {', '.join(lacking)}")
    r1 = (wave["v(vx)"] - wave["v(vmid)"]) / current
    return wave["time"], wave["v(ph)"], wave["v(en_a)"], r1, vdd / 2


def dither(folder, values):
    time, ph, en, r1, half = r1_trace(folder, values)

    # enable, disable, enable again
    rises = dc.crossings(time, en, half, rising=True)
    falls = dc.crossings(time, en, half, rising=False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise dc.WaveformError(f"en rises {len(rises)} and falls {len(falls)} times, need high, low, high")
    first = pair_levels(time, r1, ph, half, rises[0], falls[0])
    second = pair_levels(time, r1, ph, half, rises[1], time[-1])
    if len(first) < DITHER_PAIRS or len(second) < RESET_PAIRS:
        raise dc.WaveformError(f"{len(first)} and {len(second)} pairs after the enables, "
                               f"need {DITHER_PAIRS} and {RESET_PAIRS}")

    levels = first[:DITHER_PAIRS]
    mean = float(np.mean(levels))
    if mean <= 0:
        raise dc.WaveformError(f"R1 reads {mean:.4g} Ohm")
    tolerance = LEVEL_TOLERANCE * mean
    dc.figure("r1_mean_kohm", mean / 1e3)
    dc.figure("distinct_steps", distinct_levels(levels, tolerance))
    dc.figure("spread_pct", float(np.ptp(levels)) / mean * 100)
    dc.figure("step_max_pct", float(np.max(np.abs(np.diff(levels)))) / mean * 100)
    repeat = np.abs(second[:RESET_PAIRS] - first[:RESET_PAIRS]) > tolerance
    dc.figure("reset_mismatch", int(np.sum(repeat)))


def dither_zero(folder, values):
    """R1 from an all-zero register with en high from power-up: its levels over the first 64 pairs.

    The run starts at the all-zero state, which is code 0 and so R1's highest level. Pairs are
    grouped as in dither. pairs_before_move counts the pairs at the start's level before R1
    first leaves it, 64 if it never does.
    """
    time, ph, en, r1, half = r1_trace(folder, values)
    if en[0] < half or dc.crossings(time, en, half, rising=False).size:
        raise dc.WaveformError("en is not high from power-up to the end of the run")
    levels = pair_levels(time, r1, ph, half, time[0], time[-1])
    if len(levels) < DITHER_PAIRS:
        raise dc.WaveformError(f"{len(levels)} pairs after power-up, need {DITHER_PAIRS}")

    levels = levels[:DITHER_PAIRS]
    mean = float(np.mean(levels))
    if mean <= 0:
        raise dc.WaveformError(f"R1 reads {mean:.4g} Ohm")
    tolerance = LEVEL_TOLERANCE * mean
    if levels[0] < np.max(levels) - tolerance:
        raise dc.WaveformError(f"R1 starts at {levels[0]:.6g} Ohm, below its highest level {np.max(levels):.6g} Ohm: "
                               "the register did not start at code 0")
    moved = np.flatnonzero(np.abs(levels - levels[0]) > tolerance)
    dc.figure("r1_start_kohm", float(levels[0]) / 1e3)
    dc.figure("distinct_steps", distinct_levels(levels, tolerance))
    dc.figure("pairs_before_move", int(moved[0]) if moved.size else len(levels))


# readings of each step of the tester's sequence, in its order
STEPS = {
    "disabled": ("disabled_ua", "dout_disabled_mv"),
    "offset": ("duty_zero_pct", "freq_mhz"),
    "span": ("duty_pos_pct", "duty_neg_pct", "span_pp"),
    "thresholds": ("thr_lo_mv", "thr_hi_mv", "hyst_mv"),
    "swing": ("swing_hi_mv", "swing_lo_mv", "swing_mv"),
    "mode01": ("mode01_periods",),
}


def procedure(folder, values):
    # The limits are read first, so a run that can't be judged fails before it prints a reading.
    path = os.path.join("model", "procedure_limits.json")
    try:
        with open(path) as handle:
            content = json.load(handle)
        limits = content["limits"]
        window = content["offset_window_periods"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise dc.WaveformError(f"limits {path}: {error!r}") from None
    if not isinstance(limits, dict) or not limits:
        raise dc.WaveformError(f"limits {path}: no limits")
    if type(window) is not int or window < 2 or window % 2:
        raise dc.WaveformError(f"limits {path}: offset_window_periods {window!r} is not a whole number of pairs")
    for name, bound in limits.items():
        usable = isinstance(bound, dict) and bound and set(bound) <= {"min", "max"} and all(
            type(value) in (int, float) and np.isfinite(value) for value in bound.values())
        if not usable or bound.get("min", -np.inf) > bound.get("max", np.inf):
            raise dc.WaveformError(f"limits {path}: {name} has no usable min or max: {bound}")

    (t_on, t_count, t_pos, t_neg, t_settle, t_vx, t_vx_neg, t_vo, t_vo_neg, t_vc, t_stop, t_off, t_read,
     vdd, dvdd) = need(values, "t_on", "t_count", "t_pos", "t_neg", "t_settle", "t_vx", "t_vx_neg", "t_vo",
                       "t_vo_neg", "t_vc", "t_stop", "t_off", "t_read", "vdd", "dvdd")
    wave, level = load(folder, dvdd)
    lacking = [name for name in ("v(tpin)", "v(xdut.vx)", "v(xdut.vo)", "i(vavdd)", "i(vdvdd)", "i(viref)")
               if name not in wave]
    if lacking:
        raise dc.WaveformError(f"wave.txt has no {', '.join(lacking)}")
    time, dout, pin = wave["time"], wave["v(dout)"], wave["v(tpin)"]
    if time[-1] < t_stop:
        raise dc.WaveformError(f"the run ends at {time[-1]:.4g} s, before t_stop {t_stop:.4g} s")
    readings = {}

    # disabled, mode 00
    begin, end = t_on / 2, t_on - 10e-9
    drawn = (dc.mean_over(time, wave["i(viref)"], begin, end) - dc.mean_over(time, wave["i(vavdd)"], begin, end)
             - dc.mean_over(time, wave["i(vdvdd)"], begin, end))
    readings["disabled_ua"] = abs(drawn) * 1e6
    disabled = (time >= begin) & (time <= end)
    if disabled.sum() < 2:
        raise dc.WaveformError("fewer than two samples of dout while disabled")
    readings["dout_disabled_mv"] = float(np.max(np.abs(dout[disabled]))) * 1e3

    # zero input
    zero = dc.whole_periods(time, dout, level, t_count, t_pos, count=8)
    readings["duty_zero_pct"] = zero.duty * 100
    readings["freq_mhz"] = zero.frequency / 1e6

    # full scale, loop running
    high = dc.whole_periods(time, dout, level, t_pos + t_settle, t_neg).duty
    low = dc.whole_periods(time, dout, level, t_neg + t_settle, t_vx).duty
    readings["duty_pos_pct"] = high * 100
    readings["duty_neg_pct"] = low * 100
    readings["span_pp"] = (high - low) * 100

    # frozen loop on tpin, each level read just before the next step
    def pin_mv(stop):
        return (dc.mean_over(time, pin, stop - t_read, stop) - vdd / 2) * 1e3

    readings["thr_lo_mv"] = pin_mv(t_vx_neg)
    readings["thr_hi_mv"] = pin_mv(t_vo)
    readings["hyst_mv"] = readings["thr_hi_mv"] - readings["thr_lo_mv"]
    readings["swing_hi_mv"] = pin_mv(t_vo_neg)
    readings["swing_lo_mv"] = pin_mv(t_vc)
    readings["swing_mv"] = readings["swing_hi_mv"] - readings["swing_lo_mv"]

    # the mux's read error, tpin against the selected node over the same windows
    def read_error_mv(node, stop):
        return (dc.mean_over(time, pin, stop - t_read, stop) - dc.mean_over(time, wave[node], stop - t_read, stop)) * 1e3

    read_errors = [read_error_mv("v(xdut.vx)", t_vx_neg), read_error_mv("v(xdut.vx)", t_vo),
                   read_error_mv("v(xdut.vo)", t_vo_neg), read_error_mv("v(xdut.vo)", t_vc)]

    # mode 01 at 0 V
    rises = dc.crossings(time, dout, level, rising=True)
    rises = rises[(rises >= t_vc + t_off) & (rises <= t_stop)]
    readings["mode01_periods"] = max(len(rises) - 1, 0)

    unmeasured = [name for name in limits if name not in readings]
    if unmeasured:
        raise dc.WaveformError(f"limits {path} name readings the bench does not take: {', '.join(unmeasured)}")
    stepless = set(readings) ^ {name for names in STEPS.values() for name in names}
    if stepless:
        raise dc.WaveformError(f"readings and steps disagree on {', '.join(sorted(stepless))}")
    # periods of the tester's count that the offset limits are for
    dc.figure("offset_window_periods", window)
    dc.figure("read_err_mv", max(abs(error) for error in read_errors))
    outside = set()
    for name, value in readings.items():
        dc.figure(name, value)
        bound = limits.get(name, {})
        for key in ("min", "max"):
            if key in bound:
                dc.figure(f"{name}_{key}", bound[key])
        if value < bound.get("min", -np.inf) or value > bound.get("max", np.inf):
            outside.add(name)

    # a step fails once, however many of its readings are out
    failed = [step for step, names in STEPS.items() if outside & set(names)]
    for step in STEPS:
        dc.figure(f"step_{step}_failed", int(step in failed))
    dc.figure("failed_steps", len(failed))
    if failed:
        sys.stdout.flush()
        print(f"procedure: failed steps {', '.join(failed)}", file=sys.stderr)


BENCHES = {"idle": idle, "startup": startup, "supply": supply, "span": span, "inl": inl,
           "offset": offset, "sine": sine, "overrange": overrange, "mode01": mode01, "muxread": muxread,
           "procedure": procedure, "ripple": ripple, "dither": dither,
           "dither_zero": dither_zero}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder, schedule(folder))
    except (dc.WaveformError, ValueError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
