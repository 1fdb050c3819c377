"""Pass limits of the tester's procedure from the model, and the procedure run on model and
transistor samples. Writes model/procedure_limits.json and doc/procedure_results.rst.

    python3 -m model.procedure SIGNOFF_FOLDER PARAMS_JSON [PARAMS_JSON ...]

SIGNOFF_FOLDER is the output folder of a signoff run or sim of signoff/sdm.toml (its offset and
idle_freq_mismatch samples); each PARAMS_JSON is a model bench's parameter file at one corner.
"""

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
PAIRS = 128            # the tester counts 256 periods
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


def count(params, vin, rng, pairs=PAIRS):
    """Duty and frequency as the tester's 64 MHz timer reads them, at a random clock phase."""
    up, down = params.currents(vin, 0)
    period = params.c_int * 0.5 * (1 / up + 1 / down)
    edges = loop.dout_edges(params, vin, (2 * pairs + 6) * period * 1.3, seed=int(rng.integers(1 << 30)))
    phase = float(rng.uniform(0, timer.CLOCK_PERIOD))
    windows = timer.counts(edges.rises, edges.falls, pairs, first_edge=phase)
    if not windows:
        raise loop.ParameterError(f"no whole timer window at {vin * 1e3:.0f} mV")
    length = windows[0][1] + windows[0][3]
    return timer.duty(windows[0]), 2 * pairs / (length * timer.CLOCK_PERIOD)


def noise_duty(params, rng, pairs=PAIRS):
    """Odd/even duty of the exact edges of one count window at zero input, with input noise."""
    rises, falls = lock.idle_edges(params)
    edges = loop.dout_edges(params, 0.0, rises[2 * pairs + 4], seed=int(rng.integers(1 << 30)), first_rise=1)
    high = edges.falls[2:2 + 2 * pairs] - edges.rises[2:2 + 2 * pairs]
    return float(loop.odd_even_duty(high, np.diff(edges.rises[2:2 * pairs + 3])))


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


def readings(params, rng):
    duty0, freq = count(params, 0.0, rng)
    high, _ = count(params, FULL_SCALE, rng)
    low, _ = count(params, -FULL_SCALE, rng)
    return {"duty_zero_pct": duty0 * 100, "freq_mhz": freq / 1e6, "span_pp": (high - low) * 100}


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    rng = np.random.default_rng(7)
    try:
        corners = [loop.Parameters.load(path) for path in argv[2:]]
        offsets = sampled_figures(argv[1], "offset", "typical", ["offset_mv", "duty_zero_pct", "slope_pct_per_mv"])
        idle = [row["freq_mhz"] for prefix in ("slow_cold", "fast_hot")
                for row in sampled_figures(argv[1], "idle", prefix, ["freq_mhz"])]
        idle_nominal = {}
        for prefix in ("slow_cold", "fast_hot"):
            log = os.path.join(argv[1], "spec", "idle", prefix, "post.log")
            idle_nominal[prefix] = dc.log_figures(log, ["freq_mhz"])["freq_mhz"]

        # spreads of the mismatch runs
        offset_mv = np.array([row["offset_mv"] for row in offsets])
        slopes = np.array([row["slope_pct_per_mv"] for row in offsets])
        speed = np.concatenate([np.array(idle[:len(idle) // 2]) / idle_nominal["slow_cold"],
                                np.array(idle[len(idle) // 2:]) / idle_nominal["fast_hot"]])
        spread = {"offset_mv": (offset_mv.mean(), offset_mv.std(ddof=1)),
                  "slope_rel": (1.0, slopes.std(ddof=1) / slopes.mean()),
                  "speed_rel": (1.0, speed.std(ddof=1))}

        # guard band: three times the rms of the count's own error at zero input, the worst over the
        # idle-period sweep at any corner with the dither running, and of the input noise over the
        # 256 periods, from exact edges of the typical part
        typical = next((p for p in corners if p.corner == "typical"), corners[0])
        count_error = {p.corner: lock.worst(p) for p in corners}
        worst_count = max(error for error, _ in count_error.values())
        repeat = np.array([noise_duty(typical, rng) for _ in range(40)]) * 100
        guard_pp = 3 * math.hypot(worst_count, repeat.std(ddof=1))
        slope_min = min(slope(p) for p in corners) * 100 * 1e-3
        duty_bound = OFFSET_LIMIT * 1e3 * slope_min - guard_pp

        # frozen levels: the corners' static levels through the pin divider, widened by 3 sigma
        # of the frequency spread and a tolerance for the divider's resistances and the mux
        levels = {"hyst_mv": [], "swing_mv": []}
        for path in argv[2:]:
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

        limits = {
            **frozen,
            "disabled_ua": {"max": 1.0},
            "dout_disabled_mv": {"max": 10.0},
            "duty_zero_pct": {"min": round(50 - duty_bound, 3), "max": round(50 + duty_bound, 3)},
            "freq_mhz": {"min": round(FREQ_WINDOW[0] * 1.005, 4), "max": round(FREQ_WINDOW[1] * 0.995, 4)},
            "span_pp": {"min": SPAN_WINDOW[0] + 0.5, "max": SPAN_WINDOW[1] - 0.5},
            "mode01_periods": {"min": 2},
        }

        # model population, as the mismatch runs spread, and a wide one with 4x the offset sigma
        populations = {}
        for label, widen in (("as measured", 1.0), ("offset sigma x4", 4.0)):
            outcome = {"escapes": [], "overkill": [], "bad": 0}
            for index in range(SAMPLES):
                base = corners[index % len(corners)]
                offset = rng.normal(spread["offset_mv"][0], spread["offset_mv"][1] * widen) * 1e-3
                sample = perturbed(base, offset, rng.normal(1, spread["slope_rel"][1]),
                                   rng.normal(1, spread["speed_rel"][1]))
                truth = true_offset(sample)
                _, freq = loop.duty_and_frequency(sample, 0.0)
                span = (loop.duty_and_frequency(sample, FULL_SCALE)[0]
                        - loop.duty_and_frequency(sample, -FULL_SCALE)[0]) * 100
                good = (abs(truth) <= OFFSET_LIMIT and FREQ_WINDOW[0] <= freq / 1e6 <= FREQ_WINDOW[1]
                        and SPAN_WINDOW[0] <= span <= SPAN_WINDOW[1])
                read = readings(sample, rng)
                passed = all(limits[name].get("min", -np.inf) <= value <= limits[name].get("max", np.inf)
                             for name, value in read.items())
                outcome["bad"] += not good
                if passed and not good:
                    outcome["escapes"].append((index, base.corner, truth * 1e3, read["duty_zero_pct"]))
                if good and not passed:
                    outcome["overkill"].append((index, base.corner, truth * 1e3, read))
            populations[label] = outcome

        # the offset row's transistor samples, read by the duty-at-zero step
        transistor = {"escapes": [], "overkill": []}
        bound = limits["duty_zero_pct"]
        for index, row in enumerate(offsets, start=1):
            passed = bound["min"] <= row["duty_zero_pct"] <= bound["max"]
            good = abs(row["offset_mv"]) <= OFFSET_LIMIT * 1e3
            if passed and not good:
                transistor["escapes"].append((index, row["offset_mv"], row["duty_zero_pct"]))
            if good and not passed:
                transistor["overkill"].append((index, row["offset_mv"], row["duty_zero_pct"]))
    except (loop.ParameterError, lock.LockError, ValueError, OSError, dc.WaveformError) as error:
        print(f"procedure: {error}", file=sys.stderr)
        return 1

    source = " ".join(os.path.relpath(path, netlist.ROOT) if path.startswith(netlist.ROOT) else path
                      for path in argv[1:])
    with open(LIMITS, "w") as handle:
        json.dump({"generated_by": f"python3 -m model.procedure {source}", "limits": limits}, handle, indent=2)
        handle.write("\n")

    lines = ["Test procedure on model and transistor samples", "=" * 46, "",
             "This file is written by ``make procedure`` (model/procedure.py) from the model's",
             f"parameters at {', '.join(p.corner for p in corners)} and from the offset and idle mismatch",
             f"samples under ``{os.path.relpath(argv[1], netlist.ROOT) if argv[1].startswith(netlist.ROOT) else argv[1]}``.",
             "",
             "Guard band", "----------", "",
             f"The smallest slope of duty against input over the corners is {slope_min:.4f} %/mV, so 6 mV",
             f"is {OFFSET_LIMIT * 1e3 * slope_min:.3f} pp of duty. The 64 MHz count of 256 periods at zero input,",
             "odd and even periods apart, with the period dither running, errs by at most",
             f"{worst_count:.4f} pp rms over idle periods from 43 to 107 timer cycles ("
             + ", ".join(f"{name} {error:.4f} pp at {cycles:.2f} cycles" for name, (error, cycles) in count_error.items())
             + ").",
             f"The input noise scatters the duty of 256 periods by {repeat.std(ddof=1):.4f} pp (one sigma, 40 runs of",
             f"the typical part). The guard band is three times their root sum square, {guard_pp:.3f} pp, and",
             f"the duty at zero input must lie within 50 -+ {duty_bound:.3f} %.", "",
             "Spreads", "-------", "",
             f"Offset {spread['offset_mv'][0]:+.3f} mV mean and {spread['offset_mv'][1]:.3f} mV sigma and slope",
             f"{spread['slope_rel'][1] * 100:.2f} % sigma from {len(offsets)} offset samples (extracted core,",
             f"typical); idle frequency {spread['speed_rel'][1] * 100:.2f} % sigma from {len(idle)}",
             "idle_freq_mismatch samples (slow_cold and fast_hot).", "",
             "Model samples", "-------------", "",
             f"Each population holds {SAMPLES} samples, spread over the corners' parameters in turn.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Population", "     - Beyond a limit",
             "     - Escapes", "     - Overkill"]
    for label, outcome in populations.items():
        lines += [f"   * - {label}", f"     - {outcome['bad']}", f"     - {len(outcome['escapes'])}",
                  f"     - {len(outcome['overkill'])}"]
    lines += [""]
    for label, outcome in populations.items():
        for index, corner, truth, read in outcome["escapes"]:
            lines.append(f"- escape, {label}, sample {index} ({corner}): offset {truth:+.2f} mV, duty {read:.3f} %")
        for index, corner, truth, read in outcome["overkill"]:
            lines.append(f"- overkill, {label}, sample {index} ({corner}): offset {truth:+.2f} mV, readings "
                         + ", ".join(f"{k} {v:.3f}" for k, v in read.items()))
    lines += ["", "Transistor samples", "------------------", "",
              f"The duty at zero input of the offset row's {len(offsets)} samples (extracted core, typical, exact",
              f"edges over whole pairs) against the limit gives {len(transistor['escapes'])} escapes and",
              f"{len(transistor['overkill'])} overkills."]
    for kind in ("escapes", "overkill"):
        for index, offset, duty in transistor[kind]:
            lines.append(f"- {kind}, sample {index}: offset {offset:+.2f} mV, duty {duty:.3f} %")
    with open(REPORT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for label, outcome in populations.items():
        print(f"{label}: {outcome['bad']} beyond a limit, {len(outcome['escapes'])} escapes, "
              f"{len(outcome['overkill'])} overkill")
    print(f"transistor samples: {len(transistor['escapes'])} escapes, {len(transistor['overkill'])} overkill")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
