"""Long records from the model, outside CI: transfer curve and INL, sine spectrum, idle frequency
over supply and temperature. Writes doc/model_records.rst and the data for the datasheet's plots.

    python3 -m model.records PARAMS_JSON SWEEP_FOLDER
"""

import glob
import json
import os
import re
import sys

import numpy as np

from . import lock, loop, netlist, spectrum

sys.path.insert(0, os.path.join(netlist.ROOT, "benches"))
import dutycycle as dc  # noqa: E402

DATA = os.path.join(netlist.ROOT, "build", "records")
REPORT = os.path.join(netlist.ROOT, "doc", "model_records.rst")


def transfer(params, points=81):
    inputs = np.linspace(-0.2, 0.2, points)
    duties, failed = [], []
    for vin in inputs:
        try:
            duties.append(loop.duty_and_frequency(params, vin)[0])
        except loop.ParameterError as error:
            failed.append((vin, str(error)))
            duties.append(float("nan"))
    duties = np.array(duties)
    good = np.isfinite(duties)
    error, width = dc.endpoint_inl(inputs[good], duties[good])
    line = duties[good][0] + width * (inputs - inputs[good][0]) / (inputs[good][-1] - inputs[good][0])
    return inputs, duties, (duties - line) / width, error, width, failed


WINDOWS = (8, 16, 32, 64, 128, 256, 512)


def count_error(params, windows=WINDOWS):
    """Worst rms error of the timer's count at zero input over the idle-period sweep, against the
    window's length in periods, with the dither as built and with it held at its reset code."""
    still = loop.Parameters(**{**vars(params), "dither": params.dither[:1]})
    rows = []
    for periods in windows:
        row = [periods]
        for case in (params, still):
            rises, falls = lock.idle_edges(case, window=periods)
            grid, rms = lock.sweep(rises, falls, periods=periods)
            row.append(float(rms.max()))
        rows.append(row)
    return rows


def sweep(folder):
    """Model idle frequency from each run of an --at sweep of the model bench."""
    rows = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "command.log"))):
        name = os.path.basename(os.path.dirname(log))
        match = re.search(r"temp_(-?[0-9.]+)_vdd_([0-9.]+)", name)
        if not match:
            raise ValueError(f"cannot read the conditions of run {name}")
        found = dc.log_figures(log, ["model_freq_mhz"])
        rows.append((float(match.group(1)), float(match.group(2)), found["model_freq_mhz"]))
    if not rows:
        raise ValueError(f"no sweep runs under {folder}")
    return rows


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        params = loop.Parameters.load(argv[1])
        inputs, duties, inl, inl_worst, width, failed = transfer(params)
        samples = spectrum.record(params, seed=1)
        sndr = spectrum.sndr_of(samples, 256e3, 1e3)
        rows = sweep(argv[2])
        errors = count_error(params)
    except (loop.ParameterError, lock.LockError, ValueError, dc.WaveformError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    os.makedirs(DATA, exist_ok=True)
    with open(os.path.join(DATA, "records.json"), "w") as handle:
        json.dump({"corner": params.corner, "inputs": inputs.tolist(), "duties": duties.tolist(),
                   "inl": inl.tolist(), "sine": samples.tolist(), "rate": 256e3, "sweep": rows,
                   "count_error": errors}, handle)

    temps = sorted({r[0] for r in rows})
    vdds = sorted({r[1] for r in rows})
    lookup = {(r[0], r[1]): r[2] for r in rows}
    lines = [
        "Model records",
        "=============",
        "",
        "This file is written by ``make records`` (model/records.py) from the model's parameters at",
        f"the {params.corner} corner and from a sweep of the model bench's block runs over supply and",
        "temperature. Every figure here comes from the model, not from a transistor run.",
        "",
        "Transfer curve",
        "--------------",
        "",
        f"81 DC inputs from -200 to +200 mV give a span of {width * 100:.2f} pp and an endpoint INL of",
        f"{inl_worst * 100:.3f} % of span.",
        "",
    ]
    if failed:
        lines += ["The model failed at these inputs:", ""] + [f"- {v * 1e3:.0f} mV: {m}" for v, m in failed] + [""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Input (mV)", "     - Duty (%)",
              "     - INL (% of span)"]
    for index in range(0, len(inputs), 10):
        lines += [f"   * - {inputs[index] * 1e3:.0f}", f"     - {duties[index] * 100:.3f}",
                  f"     - {inl[index] * 100:+.4f}"]
    lines += ["", "Sine", "----", "",
              "A -6 dBFS (100 mV) 1 kHz sine over 64 ms, counted by the 64 MHz timer over every pair of",
              f"periods, odd and even periods apart, gives an SNDR of {sndr:.1f} dB in a 2 kHz band, with the",
              "input noise of the .noise estimate added (noise seed 1; other seeds move it by about 1 dB).", "",
              "Idle frequency over supply and temperature", "------------------------------------------", "",
              "Model idle frequency in MHz, tt devices and typical passives.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - avdd (V)"]
    lines += [f"     - {t:.0f} °C" for t in temps]
    for vdd in vdds:
        lines += [f"   * - {vdd:.1f}"] + [f"     - {lookup.get((t, vdd), float('nan')):.3f}" for t in temps]
    lines += ["", "Timer count against window length", "---------------------------------", "",
              "Worst rms error of the 64 MHz count at zero input, odd and even periods apart, over idle",
              "periods from 43 to 107 timer cycles in 0.01-cycle steps, 256 clock phases and window starts",
              "each, in pp of duty.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Periods", "     - Dither running",
              "     - Dither held at its reset code"]
    for periods, moving, held in errors:
        lines += [f"   * - {periods}", f"     - {moving:.3f}", f"     - {held:.3f}"]
    with open(REPORT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"inl_pct = {inl_worst * 100:.4f}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
