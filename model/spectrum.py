"""SNDR of the model through the microcontroller's 64 MHz timer, counted over whole pairs of periods."""

import math

import numpy as np

from . import loop, timer

FULL_SCALE = 0.2
BAND = 2e3


def reconstruct(starts, highs, periods, rate_ps):
    """The duty of each window held over that window, averaged over output samples of rate_ps.

    starts are the windows' first clock cycles and periods their lengths in cycles.
    """
    period_ps = timer.to_ps(timer.CLOCK_PERIOD)
    edges = np.concatenate((starts, [starts[-1] + periods[-1]])) * period_ps
    duty = highs / periods
    # running integral of the held duty, piecewise linear between window edges
    integral = np.concatenate(([0.0], np.cumsum(duty * np.diff(edges))))
    grid = np.arange(edges[0], edges[-1], rate_ps)
    values = np.interp(grid, edges, integral)
    return np.diff(values) / rate_ps


def power_spectrum(samples):
    """Power in each FFT bin after a four-term Blackman-Harris window."""
    n = len(samples)
    k = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n) + 0.14128 * np.cos(4 * np.pi * k / n)
              - 0.01168 * np.cos(6 * np.pi * k / n))
    return np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2


def sndr_of(samples, rate, tone, band=BAND):
    """SNDR in dB of a coherent tone in a band."""
    n = len(samples)
    power = power_spectrum(samples)
    resolution = rate / n
    tone_bin = int(round(tone / resolution))
    if abs(tone_bin * resolution - tone) > 1e-6 * tone:
        raise ValueError(f"the tone {tone} Hz is not on a bin of {resolution} Hz")
    # the lobe of a component on the band edge (the second harmonic of 1 kHz) counts whole
    last = int(math.floor(band / resolution)) + 4
    if tone_bin + 4 >= last:
        raise ValueError("the band holds too few bins beside the tone")
    signal = power[tone_bin - 4:tone_bin + 5].sum()
    rest = np.concatenate((power[5:tone_bin - 4], power[tone_bin + 5:last + 1])).sum()
    if rest <= 0:
        raise ValueError("no noise or distortion in the band")
    return 10 * math.log10(signal / rest)


def sndr(params, seed=1, tone=1e3, amplitude_dbfs=-6.0, cycles=64, pairs=1, rate=256e3):
    """Model SNDR for a sine through the timer count; the record holds a whole number of cycles."""
    return sndr_of(record(params, seed, tone, amplitude_dbfs, cycles, pairs, rate), rate, tone)


def record(params, seed=1, tone=1e3, amplitude_dbfs=-6.0, cycles=64, pairs=1, rate=256e3):
    """Duty from the timer counts of a sine, held over each window and sampled at rate."""
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    record = cycles / tone
    settle = 20e-6
    edges = loop.dout_edges(params, lambda t: amplitude * math.sin(2 * math.pi * tone * (t - settle)),
                            record + 2 * settle, seed=seed)
    period_ps = timer.to_ps(timer.CLOCK_PERIOD)
    times, levels = timer.edge_list(edges.rises, edges.falls)
    starts, ends = timer.sampled(times, levels, period_ps, 0)
    counts = timer.windows(starts, ends, pairs)
    if len(counts) < 100:
        raise ValueError(f"only {len(counts)} timer windows in the record")
    firsts = timer.firsts(starts, pairs)
    if np.any(np.diff(firsts) != 2 * pairs):
        raise ValueError("the timer dropped a stalled window in the record")
    # the odd and even mean as each window's duty, held over the window's whole length
    periods = np.array([c[1] + c[3] for c in counts], float)
    highs = np.array([timer.duty(c) for c in counts]) * periods
    bounds = starts[np.append(firsts, firsts[-1] + 2 * pairs)]
    duty = reconstruct(bounds[:-1], highs, periods, timer.to_ps(1 / rate))
    # the record from the settled start, a whole number of tone cycles
    first = int(math.ceil((settle * 1e12 - bounds[0] * period_ps) / timer.to_ps(1 / rate)))
    count = int(round(record * rate))
    if first < 0 or first + count > len(duty):
        raise ValueError("the timer record is shorter than the tone cycles asked for")
    return duty[first:first + count]
