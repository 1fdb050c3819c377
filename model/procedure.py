"""Pass limits of the tester's procedure from the model, and the procedure run on model and
transistor samples. Writes model/procedure_limits.json and doc/procedure_results.rst.

    python3 -m model.procedure [--window PERIODS] SIGNOFF_FOLDER PARAMS_JSON [PARAMS_JSON ...]

SIGNOFF_FOLDER is the output folder of a signoff run or sim of signoff/sdm.toml (its offset
samples at the three corners); each PARAMS_JSON is a model bench's parameter file at one corner.
PERIODS is the offset screen's count at zero input, OFFSET_PERIODS unless given; the limits file
holds the limits for it, and the populations are also judged at the 256 periods of one window.
"""

import argparse
import copy
import glob
import json
import math
import os
import sys

import numpy as np

from . import lock, loop, netlist, timer

sys.path.insert(0, os.path.join(netlist.ROOT, "benches"))
import dutycycle as dc  # noqa: E402

LIMITS = os.path.join(netlist.ROOT, "model", "procedure_limits.json")
REPORT = os.path.join(netlist.ROOT, "doc", "procedure_results.rst")
OFFSET_LIMIT = 6e-3
FREQ_WINDOW = (0.6, 1.5)
SPAN_WINDOW = (50.0, 94.0)
# The capture's pairs input is 8 bits wide, so the tester sets 128 pairs and adds the counts of
# successive windows. Each window holds whole pairs, so the sums keep odd and even periods apart.
PAIRS = 128
SHORT_PERIODS = 2 * PAIRS
# the offset screen's count at zero input; past the dither's cycle of 1022 periods the count's
# error hardly falls
OFFSET_PERIODS = 1024
FULL_SCALE = 0.2
PIN_LOAD = 1e6
SAMPLES = 500
# The pin's 1 MOhm divides each level by its source resistance, R1 for vx and R0 for vo. R1 is
# 29.6 kOhm in the model bench's rppd run at typical, R0 the same rppd at 120/58 of its length.
SOURCE = {"hyst_mv": 29.6e3, "swing_mv": 61.2e3}
LOAD_TOLERANCE = 0.05


def sampled_figures(folder, bench, corner_prefix, names):
    rows = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, f"{corner_prefix}_sample_*", "post.log"))):
        rows.append(dc.log_figures(log, names))
    if len(rows) < 5:
        raise ValueError(f"fewer than 5 {bench} samples at {corner_prefix} under {folder}")
    return rows


def capture_windows(periods):
    """Successive capture windows of PAIRS pairs that make a count of the given periods."""
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < SHORT_PERIODS \
            or periods % SHORT_PERIODS:
        raise ValueError(f"a count of {periods!r} periods is not a whole number of {SHORT_PERIODS}-period windows")
    return int(periods) // SHORT_PERIODS


def count(params, vin, rng, pairs=PAIRS, windows=1):
    """Duty and frequency as the tester's 64 MHz timer reads them at a random clock phase, from
    the four counts of successive windows added up."""
    periods = 2 * pairs * windows
    up, down = params.currents(vin, 0)
    period = params.c_int * 0.5 * (1 / up + 1 / down)
    edges = loop.dout_edges(params, vin, (periods + 6) * period * 1.3, seed=int(rng.integers(1 << 30)))
    phase = float(rng.uniform(0, timer.CLOCK_PERIOD))
    found = timer.counts(edges.rises, edges.falls, pairs, first_edge=phase)
    if len(found) < windows:
        raise loop.ParameterError(f"{len(found)} whole timer windows at {vin * 1e3:.0f} mV, need {windows}")
    total = [sum(window[k] for window in found[:windows]) for k in range(4)]
    length = total[1] + total[3]
    return timer.duty(total), periods / (length * timer.CLOCK_PERIOD)


def noise_duty(params, rng, periods=SHORT_PERIODS):
    """Odd/even duty of the exact edges of one count at zero input, with input noise."""
    rises, _ = lock.idle_edges(params, window=periods)
    edges = loop.dout_edges(params, 0.0, rises[periods + 4], seed=int(rng.integers(1 << 30)), first_rise=1)
    high = edges.falls[2:2 + periods] - edges.rises[2:2 + periods]
    return float(loop.odd_even_duty(high, np.diff(edges.rises[2:periods + 3])))


def guard_band(corners, typical, periods, rng, repeats=40):
    """Count error at each corner, input noise and the guard band in pp for a count of the given periods.

    The guard band is three times the root sum square of the count's own error at zero input (the
    worst over the idle-period sweep at any corner, dither running) and of the input noise over the
    count, from exact edges of the typical part.
    """
    capture_windows(periods)
    count_error = {p.corner: lock.worst(p, periods=periods) for p in corners}
    worst_count = max(error for error, _ in count_error.values())
    noise = float(np.std([noise_duty(typical, rng, periods) for _ in range(repeats)], ddof=1)) * 100
    return {"periods": periods, "count_error": count_error, "worst_count": worst_count, "noise": noise,
            "guard_pp": 3 * math.hypot(worst_count, noise)}


def perturbed(params, offset, slope, speed):
    """A mismatch sample: input-referred offset, gain of pair A against I_B, and frequency factor."""
    sample = copy.deepcopy(params)
    middle = (params.i_up + params.i_down) / 2
    sample.i_up = middle + (params.i_up - middle) * slope
    sample.i_down = middle + (params.i_down - middle) * slope
    sample.vin = params.vin - offset
    sample.c_int = params.c_int / speed
    return sample


def slope(params):
    """Duty per volt of input at zero input."""
    low, _ = loop.duty_and_frequency(params, -0.01)
    high, _ = loop.duty_and_frequency(params, 0.01)
    return (high - low) / 0.02


def true_offset(params):
    zero, _ = loop.duty_and_frequency(params, 0.0)
    return (zero - 0.5) / slope(params)


def span_reading(params, rng):
    high, _ = count(params, FULL_SCALE, rng)
    low, _ = count(params, -FULL_SCALE, rng)
    return (high - low) * 100


def readings(params, rng, periods, span_pp):
    duty0, freq = count(params, 0.0, rng, windows=capture_windows(periods))
    return {"duty_zero_pct": duty0 * 100, "freq_mhz": freq / 1e6, "span_pp": span_pp}


def passes(limits, read):
    return all(limits[name].get("min", -np.inf) <= value <= limits[name].get("max", np.inf)
               for name, value in read.items())


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.procedure", description=__doc__.split("\n")[0])
    parser.add_argument("--window", type=int, default=OFFSET_PERIODS, metavar="PERIODS")
    parser.add_argument("folder", metavar="SIGNOFF_FOLDER")
    parser.add_argument("params", nargs="+", metavar="PARAMS_JSON")
    options = parser.parse_args(argv[1:])
    try:
        capture_windows(options.window)
    except ValueError as error:
        parser.error(str(error))
    if options.window == SHORT_PERIODS:
        parser.error(f"the window must be longer than the {SHORT_PERIODS} periods it is compared with")
    return options


def relative(path):
    return os.path.relpath(path, netlist.ROOT) if os.path.abspath(path).startswith(netlist.ROOT) else path


def main(argv):
    options = arguments(argv)
    windows = (SHORT_PERIODS, options.window)
    # separate streams, so that the samples and the 256-period readings do not move with the window
    noise_rng, sample_rng, count_rng = (np.random.default_rng(seed) for seed in (7, 8, 9))
    try:
        corners = [loop.Parameters.load(path) for path in options.params]
        offsets = sampled_figures(options.folder, "offset", "typical", ["offset_mv", "duty_zero_pct", "slope_pct_per_mv"])
        # each sample's frequency against the mean of its corner's samples, from the offset
        # bench's zero-input window (the samples of the row idle_freq_mismatch)
        idle, speed = [], []
        for prefix in ("slow_cold", "fast_hot"):
            freq = np.array([row["freq_mhz"] for row in sampled_figures(options.folder, "offset", prefix,
                                                                         ["freq_mhz"])])
            idle += list(freq)
            speed.append(freq / freq.mean())

        # spreads of the mismatch runs
        offset_mv = np.array([row["offset_mv"] for row in offsets])
        slopes = np.array([row["slope_pct_per_mv"] for row in offsets])
        speed = np.concatenate(speed)
        spread = {"offset_mv": (offset_mv.mean(), offset_mv.std(ddof=1)),
                  "slope_rel": (1.0, slopes.std(ddof=1) / slopes.mean()),
                  "speed_rel": (1.0, speed.std(ddof=1))}

        # guard band at each window
        typical = next((p for p in corners if p.corner == "typical"), corners[0])
        guards = {periods: guard_band(corners, typical, periods, noise_rng) for periods in windows}
        slope_min = min(slope(p) for p in corners) * 100 * 1e-3
        for guard in guards.values():
            guard["duty_bound"] = OFFSET_LIMIT * 1e3 * slope_min - guard["guard_pp"]
            if guard["duty_bound"] <= 0:
                raise ValueError(f"the guard band of {guard['periods']} periods ({guard['guard_pp']:.3f} pp) "
                                 f"leaves no pass window")

        # frozen levels: the corners' static levels through the pin divider, widened by 3 sigma
        # of the frequency spread and a tolerance for the divider's resistances and the mux
        levels = {"hyst_mv": [], "swing_mv": []}
        for path in options.params:
            static = dc.log_figures(os.path.join(os.path.dirname(path), "command.log"),
                                    ["thr_hi_mv", "thr_lo_mv", "swing_hi_mv", "swing_lo_mv"])
            levels["hyst_mv"].append(static["thr_hi_mv"] - static["thr_lo_mv"])
            levels["swing_mv"].append(static["swing_hi_mv"] - static["swing_lo_mv"])
        widen = 3 * spread["speed_rel"][1] + LOAD_TOLERANCE
        frozen = {}
        for name, values in levels.items():
            divider = PIN_LOAD / (PIN_LOAD + SOURCE[name])
            frozen[name] = {"min": round(min(values) * divider * (1 - widen), 1),
                            "max": round(max(values) * divider * (1 + widen), 1)}

        limits = {}
        for periods, guard in guards.items():
            bound = guard["duty_bound"]
            limits[periods] = {
                **frozen,
                "disabled_ua": {"max": 1.0},
                "dout_disabled_mv": {"max": 10.0},
                "duty_zero_pct": {"min": round(50 - bound, 3), "max": round(50 + bound, 3)},
                "freq_mhz": {"min": round(FREQ_WINDOW[0] * 1.005, 4), "max": round(FREQ_WINDOW[1] * 0.995, 4)},
                "span_pp": {"min": SPAN_WINDOW[0] + 0.5, "max": SPAN_WINDOW[1] - 0.5},
                "mode01_periods": {"min": 2},
            }

        # model populations, as the mismatch runs spread and with 4x the offset sigma, each sample
        # read at both windows
        populations = {}
        for label, widen in (("as measured", 1.0), ("offset sigma x4", 4.0)):
            outcome = {"bad": 0, **{periods: {"escapes": [], "overkill": []} for periods in windows}}
            for index in range(SAMPLES):
                base = corners[index % len(corners)]
                offset = sample_rng.normal(spread["offset_mv"][0], spread["offset_mv"][1] * widen) * 1e-3
                sample = perturbed(base, offset, sample_rng.normal(1, spread["slope_rel"][1]),
                                   sample_rng.normal(1, spread["speed_rel"][1]))
                truth = true_offset(sample)
                _, freq = loop.duty_and_frequency(sample, 0.0)
                span = (loop.duty_and_frequency(sample, FULL_SCALE)[0]
                        - loop.duty_and_frequency(sample, -FULL_SCALE)[0]) * 100
                good = (abs(truth) <= OFFSET_LIMIT and FREQ_WINDOW[0] <= freq / 1e6 <= FREQ_WINDOW[1]
                        and SPAN_WINDOW[0] <= span <= SPAN_WINDOW[1])
                outcome["bad"] += not good
                span_pp = span_reading(sample, count_rng)
                for periods in windows:
                    read = readings(sample, count_rng, periods, span_pp)
                    passed = passes(limits[periods], read)
                    if passed and not good:
                        outcome[periods]["escapes"].append((index, base.corner, truth * 1e3, read))
                    if good and not passed:
                        outcome[periods]["overkill"].append((index, base.corner, truth * 1e3, read))
            populations[label] = outcome

        # the offset row's transistor samples, read by the duty-at-zero step
        transistor = {periods: {"escapes": [], "overkill": []} for periods in windows}
        for periods in windows:
            bound = limits[periods]["duty_zero_pct"]
            for index, row in enumerate(offsets, start=1):
                passed = bound["min"] <= row["duty_zero_pct"] <= bound["max"]
                good = abs(row["offset_mv"]) <= OFFSET_LIMIT * 1e3
                if passed and not good:
                    transistor[periods]["escapes"].append((index, row["offset_mv"], row["duty_zero_pct"]))
                if good and not passed:
                    transistor[periods]["overkill"].append((index, row["offset_mv"], row["duty_zero_pct"]))
    except (loop.ParameterError, lock.LockError, ValueError, OSError, dc.WaveformError, timer.TimerError) as error:
        print(f"procedure: {error}", file=sys.stderr)
        return 1

    window = options.window
    command = " ".join(["python3 -m model.procedure", f"--window {window}", relative(options.folder)]
                       + [relative(path) for path in options.params])
    with open(LIMITS, "w") as handle:
        json.dump({"generated_by": command, "offset_window_periods": window, "limits": limits[window]},
                  handle, indent=2)
        handle.write("\n")

    with open(REPORT, "w") as handle:
        handle.write("\n".join(report(corners, options.folder, windows, guards, slope_min, spread, offsets, idle,
                                      populations, transistor)) + "\n")
    for periods in windows:
        print(f"{periods} periods: guard band {guards[periods]['guard_pp']:.3f} pp, duty 50 -+ "
              f"{guards[periods]['duty_bound']:.3f} %")
        for label, outcome in populations.items():
            print(f"  {label}: {outcome['bad']} beyond a limit, {len(outcome[periods]['escapes'])} escapes, "
                  f"{len(outcome[periods]['overkill'])} overkill")
        print(f"  transistor samples: {len(transistor[periods]['escapes'])} escapes, "
              f"{len(transistor[periods]['overkill'])} overkill")
    return 0


def report(corners, folder, windows, guards, slope_min, spread, offsets, idle, populations, transistor):
    short, window = windows
    lines = ["Test procedure on model and transistor samples", "=" * 46, "",
             "This file is written by ``make procedure`` (model/procedure.py) from the model's",
             f"parameters at {', '.join(p.corner for p in corners)} and from the offset mismatch",
             f"samples under ``{relative(folder)}``. The offset screen counts {window} periods at zero input,",
             f"and model/procedure_limits.json holds the limits for that window. Every population is also",
             f"judged with the limits of a {short}-period count, for comparison.",
             "",
             "Guard band", "----------", "",
             f"The smallest slope of duty against input over the corners is {slope_min:.4f} %/mV, so 6 mV",
             f"is {OFFSET_LIMIT * 1e3 * slope_min:.3f} pp of duty. The guard band is three times the root sum square of",
             "two terms. The first is the count error, the worst rms error of the 64 MHz count at zero input",
             "(odd and even periods apart, period dither running) over idle periods from 43 to 107 timer",
             "cycles at any corner. The second is the input noise, the sigma of the duty of the count over",
             f"40 runs of the typical part. The count time is that of the slowest part that passes ({FREQ_WINDOW[0]} MHz).",
             "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Periods", "     - Count error (pp)",
             "     - Input noise (pp)", "     - Guard band (pp)", "     - Duty at zero input (%)",
             "     - Count time (ms)"]
    for periods in windows:
        guard = guards[periods]
        lines += [f"   * - {periods}", f"     - {guard['worst_count']:.4f}", f"     - {guard['noise']:.4f}",
                  f"     - {guard['guard_pp']:.3f}", f"     - 50 -+ {guard['duty_bound']:.3f}",
                  f"     - {periods / FREQ_WINDOW[0] * 1e-3:.2f}"]
    lines += ["", "The worst count error at each corner, and the idle period where it occurs:", ""]
    for periods in windows:
        lines.append(f"- {periods} periods: " + ", ".join(
            f"{name} {error:.4f} pp at {cycles:.2f} cycles"
            for name, (error, cycles) in guards[periods]["count_error"].items()))
    lines += ["", "Spreads", "-------", "",
              f"Offset {spread['offset_mv'][0]:+.3f} mV mean and {spread['offset_mv'][1]:.3f} mV sigma and slope",
              f"{spread['slope_rel'][1] * 100:.2f} % sigma from {len(offsets)} offset samples (extracted core,",
              f"typical); idle frequency {spread['speed_rel'][1] * 100:.2f} % sigma from {len(idle)}",
              "offset samples at slow_cold and fast_hot, each against its corner's mean.", "",
              "Model samples", "-------------", "",
              f"Each population holds {SAMPLES} samples, spread over the corners' parameters in turn. Every",
              "sample is read at both windows.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Population", "     - Beyond a limit"]
    for periods in windows:
        lines += [f"     - Escapes, {periods}", f"     - Overkill, {periods}"]
    for label, outcome in populations.items():
        lines += [f"   * - {label}", f"     - {outcome['bad']}"]
        for periods in windows:
            lines += [f"     - {len(outcome[periods]['escapes'])}", f"     - {len(outcome[periods]['overkill'])}"]
    for periods in windows:
        lines += ["", f"Samples judged wrongly at {periods} periods:", ""]
        listed = False
        for label, outcome in populations.items():
            for kind, name in (("escapes", "escape"), ("overkill", "overkill")):
                for index, corner, truth, read in outcome[periods][kind]:
                    lines.append(f"- {name}, {label}, sample {index} ({corner}): offset {truth:+.2f} mV, readings "
                                 + ", ".join(f"{k} {v:.3f}" for k, v in read.items()))
                    listed = True
        if not listed:
            lines.append("- none")
    lines += ["", "Transistor samples", "------------------", "",
              f"The duty at zero input of the offset row's {len(offsets)} samples (extracted core, typical, exact",
              "edges over whole pairs) is judged against the limit of each window."]
    lines.append("")
    for periods in windows:
        found = transistor[periods]
        lines.append(f"- {periods} periods: {len(found['escapes'])} escapes and {len(found['overkill'])} overkills")
    for periods in windows:
        for kind, name in (("escapes", "escape"), ("overkill", "overkill")):
            for index, offset, duty in transistor[periods][kind]:
                lines.append(f"- {name} at {periods} periods, sample {index}: offset {offset:+.2f} mV, duty {duty:.3f} %")
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv))
