"""Figures from the modulator benches' waveforms: python3 benches/post.py BENCH (run by the sign-off tool)."""

import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dutycycle as dc  # noqa: E402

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


def span(folder, values):
    t_start, t_step, t_settle, t_stop, dvdd = need(values, "t_start", "t_step", "t_settle", "t_stop", "dvdd")
    wave, level = load(folder, dvdd)
    low = duty_between(wave, level, t_start, t_step).duty
    high = duty_between(wave, level, t_step + t_settle, t_stop).duty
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
        duties.append(duty_between(wave, level, begin + t_settle, begin + t_level).duty)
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
    zero = duty_between(wave, level, t_start, t_step).duty
    stepped = duty_between(wave, level, t_step + t_settle, t_stop).duty
    slope = (stepped - zero) / v_step
    if slope <= 0:
        raise dc.WaveformError(f"duty falls with input (slope {slope:.4g} per volt)")
    dc.figure("duty_zero_pct", zero * 100)
    dc.figure("slope_pct_per_mv", slope * 100 / 1e3)
    dc.figure("offset_mv", (zero - 0.5) / slope * 1e3)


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


def procedure(folder, values):
    # The limits are read first, so a run that can't be judged fails before it prints a reading.
    path = os.path.join("model", "procedure_limits.json")
    try:
        with open(path) as handle:
            limits = json.load(handle)["limits"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise dc.WaveformError(f"limits {path}: {error!r}") from None
    if not isinstance(limits, dict) or not limits:
        raise dc.WaveformError(f"limits {path}: no limits")
    for name, bound in limits.items():
        usable = isinstance(bound, dict) and bound and set(bound) <= {"min", "max"} and all(
            type(value) in (int, float) and np.isfinite(value) for value in bound.values())
        if not usable or bound.get("min", -np.inf) > bound.get("max", np.inf):
            raise dc.WaveformError(f"limits {path}: {name} has no usable min or max: {bound}")

    (t_on, t_count, t_pos, t_neg, t_settle, t_vx, t_vx_neg, t_vo, t_vo_neg, t_vc, t_stop, t_off, t_read,
     vdd, dvdd) = need(values, "t_on", "t_count", "t_pos", "t_neg", "t_settle", "t_vx", "t_vx_neg", "t_vo",
                       "t_vo_neg", "t_vc", "t_stop", "t_off", "t_read", "vdd", "dvdd")
    wave, level = load(folder, dvdd)
    lacking = [name for name in ("v(tpin)", "i(vavdd)", "i(vdvdd)", "i(viref)") if name not in wave]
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

    # mode 01 at 0 V
    rises = dc.crossings(time, dout, level, rising=True)
    rises = rises[(rises >= t_vc + t_off) & (rises <= t_stop)]
    readings["mode01_periods"] = max(len(rises) - 1, 0)

    unmeasured = [name for name in limits if name not in readings]
    if unmeasured:
        raise dc.WaveformError(f"limits {path} name readings the bench does not take: {', '.join(unmeasured)}")
    failed = 0
    for name, value in readings.items():
        dc.figure(name, value)
        bound = limits.get(name, {})
        for key in ("min", "max"):
            if key in bound:
                dc.figure(f"{name}_{key}", bound[key])
        if value < bound.get("min", -np.inf) or value > bound.get("max", np.inf):
            failed += 1
    dc.figure("failed_steps", failed)


BENCHES = {"idle": idle, "startup": startup, "supply": supply, "span": span, "inl": inl,
           "offset": offset, "sine": sine, "overrange": overrange, "mode01": mode01, "muxread": muxread,
           "procedure": procedure}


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
