"""Datasheet plots: python3 -m model.plots RECORDS_JSON SIGNOFF_FOLDER (run by make datasheet)."""

import glob
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import netlist  # noqa: E402
from .spectrum import power_spectrum  # noqa: E402

sys.path.insert(0, os.path.join(netlist.ROOT, "benches"))
import dutycycle as dc  # noqa: E402

OUT = os.path.join(netlist.ROOT, "doc", "plots")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=80)
    plt.close(figure)


def transfer(records):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    inputs = np.array(records["inputs"]) * 1e3
    top.plot(inputs, np.array(records["duties"]) * 100)
    top.set_ylabel("duty (%)")
    top.grid(True)
    bottom.plot(inputs, np.array(records["inl"]) * 100)
    bottom.set_ylabel("INL (% of span)")
    bottom.set_xlabel("differential input (mV)")
    bottom.grid(True)
    top.set_title(f"Transfer curve, model at {records['corner']}")
    save(figure, "transfer_inl.png")


def idle(records):
    rows = np.array(records["sweep"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for vdd in sorted(set(rows[:, 1])):
        pick = rows[rows[:, 1] == vdd]
        order = np.argsort(pick[:, 0])
        axis.plot(pick[order, 0], pick[order, 2], marker="o", label=f"avdd {vdd:.1f} V")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("idle frequency (MHz)")
    axis.set_ylim(0.5, 1.6)
    axis.axhspan(0.6, 1.5, color="0.92", zorder=0)
    axis.legend()
    axis.grid(True)
    axis.set_title("Idle frequency, model, tt devices")
    save(figure, "idle_freq.png")


def sine(records):
    samples = np.array(records["sine"])
    rate = records["rate"]
    power = power_spectrum(samples)
    frequency = np.arange(len(power)) * rate / len(samples)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / power.max()))
    axis.axvline(2e3, color="0.5", linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB of the tone)")
    axis.set_ylim(-140, 5)
    axis.grid(True)
    axis.set_title("-6 dBFS 1 kHz sine, 64 MHz timer over pairs, model")
    save(figure, "sine_spectrum.png")


def count_error(records):
    rows = np.array(records["count_error"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(rows[:, 0], rows[:, 1], marker="o", label="dither running")
    axis.loglog(rows[:, 0], rows[:, 2], marker="s", label="dither held")
    axis.axhline(0.1, color="0.5", linestyle="--")
    axis.set_xlabel("window (periods)")
    axis.set_ylabel("worst rms count error (pp)")
    axis.legend()
    axis.grid(True, which="both")
    axis.set_title("64 MHz count at zero input, idle period 43 to 107 cycles, model")
    axis.title.set_fontsize(9)
    save(figure, "count_error.png")


def offsets(folder):
    values = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", "offset", "typical_sample_*", "post.log"))):
        values.append(dc.log_figures(log, ["offset_mv"])["offset_mv"])
    if len(values) < 2:
        raise dc.WaveformError(f"no offset samples under {folder}")
    values = np.array(values)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(values, bins=np.arange(-3, 3.01, 0.25), edgecolor="black")
    axis.axvline(-6, color="red")
    axis.axvline(6, color="red")
    axis.set_xlim(-7, 7)
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset, {len(values)} samples, extracted core, typical "
                   f"(mean {values.mean():+.2f} mV, sigma {values.std(ddof=1):.2f} mV)")
    axis.title.set_fontsize(9)
    save(figure, "offset_histogram.png")
    return values


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    os.makedirs(OUT, exist_ok=True)
    try:
        with open(argv[1]) as handle:
            records = json.load(handle)
        transfer(records)
        idle(records)
        sine(records)
        count_error(records)
        offsets(argv[2])
    except (OSError, KeyError, ValueError, dc.WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
