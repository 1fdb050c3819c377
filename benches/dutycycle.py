"""Duty cycle, period and edge measurements on ngspice waveforms."""

import math
import os

import numpy as np


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(header) < 2 or header[0] != "time":
        raise WaveformError(f"{path}: header must start with time, got {header}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level, upwards (rising) or downwards."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class Periods:
    """Whole periods, rising edge to rising edge, with the high time of each."""

    def __init__(self, starts, highs, lengths):
        self.starts = np.asarray(starts)
        self.highs = np.asarray(highs)
        self.lengths = np.asarray(lengths)

    @property
    def count(self):
        return len(self.lengths)

    @property
    def duty(self):
        return self.highs.sum() / self.lengths.sum()

    @property
    def period(self):
        return self.lengths.sum() / self.count

    @property
    def frequency(self):
        return 1.0 / self.period


def whole_periods(time, value, level, start, stop, count=None):
    """An even number of whole periods between start and stop.

    With count given, exactly that many from the first rising edge after start; otherwise as many as fit, less
    one if odd. The offset of the swapped mirrors cancels only over pairs of periods, so an odd count is refused.
    """
    if count is not None and (count < 2 or count % 2):
        raise ValueError(f"period count must be even and at least 2, got {count}")
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    available = len(rises) - 1
    if count is None:
        count = available - available % 2
    if count < 2 or available < count:
        raise WaveformError(f"{available} whole periods between {start:.4g} s and {stop:.4g} s, need {max(count, 2)}")
    starts, highs, lengths = [], [], []
    for first, second in zip(rises[:count], rises[1:count + 1]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} falling edges in the period from {first:.6g} s")
        starts.append(first)
        highs.append(inside[0] - first)
        lengths.append(second - first)
    return Periods(starts, highs, lengths)


def alternation(periods):
    """Mean duty difference between the first and the second period of each pair, as a positive share.

    The swapped mirrors make single periods read (1 + x -+ e)/2, so this is e.
    """
    if periods.count < 2 or periods.count % 2:
        raise WaveformError(f"alternation needs whole pairs of periods, got {periods.count}")
    duties = periods.highs / periods.lengths
    return abs(float(np.mean(duties[0::2] - duties[1::2])))


def steady_duty(periods, time, vc):
    """Duty of whole periods with the integrator's own change over the window taken out.

    vc rises at s_up while dout is low and falls at s_down while it is high, so over a window of
    length T the duty is s_up/(s_up + s_down) - dvc/((s_up + s_down)*T), where dvc is vc at the
    window's last rise less vc at its first. A step of the dither's thresholds between the two
    rises moves dvc, and this takes it out: the result is the duty that a long window reads.
    The slopes are the mean over the middle half of each high and low part.
    """
    if periods.count < 2:
        raise WaveformError("the window holds no whole pair of periods")
    ends = periods.starts + periods.lengths
    up, down = [], []
    for start, high, length in zip(periods.starts, periods.highs, periods.lengths):
        for begin, width, store in ((start, high, down), (start + high, length - high, up)):
            a, b = begin + width / 4, begin + 3 * width / 4
            inside = (time >= a) & (time <= b)
            if inside.sum() < 3:
                raise WaveformError(f"too few samples of vc in the period from {start:.6g} s")
            store.append(np.polyfit(time[inside], vc[inside], 1)[0])
    rising, falling = float(np.mean(up)), -float(np.mean(down))
    if rising <= 0 or falling <= 0:
        raise WaveformError(f"vc does not ramp up while dout is low and down while it is high "
                            f"({rising:.4g} and {-falling:.4g} V/s)")
    change = float(np.interp(ends[-1], time, vc) - np.interp(periods.starts[0], time, vc))
    return periods.duty + change / ((rising + falling) * periods.lengths.sum())


def hysteresis(periods, time, vx):
    """Threshold gap of each period: vx at the middle of its low part less vx at the middle of its high part.

    vx sits at the lower threshold while dout is high and at the upper one while it is low. The
    dither changes its code only at rises, so both halves of a period show the same code.
    """
    if periods.count < 1:
        raise WaveformError("no whole period to read the thresholds in")
    high_middle = periods.starts + periods.highs / 2
    low_middle = periods.starts + (periods.highs + periods.lengths) / 2
    return np.interp(low_middle, time, vx) - np.interp(high_middle, time, vx)


def turn_delays(time, vc, vx, start, stop):
    """Delay from each crossing of vc through vx to the turn of vc that follows it.

    After an upward crossing vc keeps rising until OTA1's current reverses, so the turn is the maximum of vc
    before the next crossing; after a downward crossing it is the minimum.
    """
    difference = vc - vx
    ups = crossings(time, difference, 0.0, rising=True)
    downs = crossings(time, difference, 0.0, rising=False)
    events = sorted([(t, +1) for t in ups] + [(t, -1) for t in downs])
    events = [event for event in events if start <= event[0] <= stop]
    delays = []
    for (crossing, direction), (following, _) in zip(events, events[1:]):
        window = (time >= crossing) & (time <= following)
        if window.sum() < 3:
            raise WaveformError(f"too few samples between crossings at {crossing:.6g} s and {following:.6g} s")
        turn = np.argmax(vc[window]) if direction > 0 else np.argmin(vc[window])
        delays.append(time[window][turn] - crossing)
    if len(delays) < 2:
        raise WaveformError(f"{len(delays)} threshold crossings between {start:.3g} s and {stop:.3g} s")
    return np.array(delays)


def worst_deviation(values, reference):
    """Largest |value - reference| and its index."""
    errors = np.abs(np.asarray(values, float) - np.asarray(reference, float))
    index = int(np.argmax(errors))
    return float(errors[index]), index


def endpoint_inl(inputs, duties):
    """Worst deviation from the line through the end points, as a share of the span, and the span."""
    inputs = np.asarray(inputs, float)
    duties = np.asarray(duties, float)
    order = np.argsort(inputs)
    inputs, duties = inputs[order], duties[order]
    span = duties[-1] - duties[0]
    if span <= 0:
        raise ValueError(f"duty does not rise with input (span {span})")
    line = duties[0] + span * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    error, _ = worst_deviation(duties, line)
    return error / span, span


def fitted_track_error(inputs, duties):
    """Worst deviation of per-period duty from the least-squares line against per-period mean input."""
    inputs = np.asarray(inputs, float)
    duties = np.asarray(duties, float)
    if len(inputs) < 3:
        raise ValueError("need at least three periods to fit a line")
    slope, intercept = np.polyfit(inputs, duties, 1)
    error, _ = worst_deviation(duties, slope * inputs + intercept)
    return error, slope, intercept


def settling_time(time, value, start, band):
    """Time after start at which value last leaves final +- band."""
    after = time >= start
    t, v = time[after], value[after]
    if len(t) < 2:
        raise WaveformError("no samples after the start time")
    if band <= 0:
        raise ValueError("the settling band must be positive")
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise WaveformError("the waveform has not settled by the end of the run")
    return float(t[last + 1] - start)


def mean_over(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal on the simulator's own steps."""
    if stop <= start:
        raise ValueError("empty averaging window")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def peak_deviation(time, value, start, stop):
    """Largest |value - its time average| from start to stop."""
    mean = mean_over(time, value, start, stop)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise WaveformError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    return float(np.max(np.abs(value[window] - mean)))


def log_figures(path, names):
    """The last value printed as 'name = number' for each name in an ngspice log."""
    if not os.path.isfile(path):
        raise WaveformError(f"no log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in names:
                try:
                    found[parts[0].strip()] = float(parts[1])
                except ValueError:
                    raise WaveformError(f"{path}: not a number: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return found


def figure(name, number):
    """One figure line as the sign-off tool reads it."""
    if number is None or not math.isfinite(number):
        raise WaveformError(f"figure {name} is not a number: {number}")
    print(f"{name} = {number:.6g}")
