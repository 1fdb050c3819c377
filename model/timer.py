"""The 64 MHz timer count of dout, as rtl/sdm_capture.sv makes it, in integer picoseconds."""

import os

import numpy as np

CLOCK_PERIOD = 15.625e-9
WIDTH = 24
FULL = (1 << WIDTH) - 1
# the RTL's default STALL_CYCLES
STALL_CYCLES = 1024


class TimerError(ValueError):
    pass


def to_ps(seconds):
    """Whole picoseconds, rounded."""
    return int(round(float(seconds) * 1e12))


def _times(name, values):
    if values is None:
        raise TimerError(f"no {name}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TimerError(f"{name} are not numbers") from None
    if array.ndim != 1:
        raise TimerError(f"{name} must be a flat list of times")
    if not np.all(np.isfinite(array)):
        raise TimerError(f"a time in {name} is not finite")
    return np.rint(array * 1e12).astype(np.int64)


def _clock(period, first_edge):
    period_ps = period * 1e12
    if not np.isfinite(period_ps) or round(period_ps) < 2 or abs(period_ps - round(period_ps)) > 1e-3:
        raise TimerError(f"clock period {period!r} s is not a whole number of picoseconds")
    first_ps = to_ps(first_edge)
    if first_ps < 0:
        raise TimerError(f"first clock edge {first_edge!r} s is before t = 0")
    return int(round(period_ps)), first_ps


def edge_list(rises, falls, period=CLOCK_PERIOD, first_edge=0.0):
    """dout's edges in ascending ps with the level each one sets.

    An edge that lands exactly on a clock edge is moved 1 ps later. Both the model and the
    testbench then sample the level from before the edge, and neither depends on the order in
    which a simulator runs two events at the same time.
    """
    period_ps, first_ps = _clock(period, first_edge)
    rise_ps = _times("rises", rises)
    fall_ps = _times("falls", falls)
    if len(fall_ps) not in (len(rise_ps), len(rise_ps) - 1):
        raise TimerError(f"{len(rise_ps)} rises and {len(fall_ps)} falls: each rise must be followed by a fall")

    # interleave, dout low at t = 0
    count = len(rise_ps) + len(fall_ps)
    times = np.empty(count, dtype=np.int64)
    levels = np.zeros(count, dtype=np.int8)
    times[0::2] = rise_ps
    times[1::2] = fall_ps
    levels[0::2] = 1
    if count and times[0] <= 0:
        raise TimerError("the first rise must come after t = 0, where dout is low")
    if np.any(np.diff(times) <= 0):
        bad = int(np.nonzero(np.diff(times) <= 0)[0][0])
        raise TimerError(f"edges do not alternate rise, fall in time at edge {bad + 1} "
                         f"({times[bad]} ps, then {times[bad + 1]} ps)")

    on_clock = (times >= first_ps) & ((times - first_ps) % period_ps == 0)
    times = times + on_clock
    if np.any(np.diff(times) <= 0):
        raise TimerError("two edges fall within 1 ps of each other at a clock edge")
    return times, levels


def sampled(times, levels, period_ps, first_ps):
    """Rising and falling edges of dout as clocked in, in clock cycles from the first clock edge.

    Sample c is dout just before clock edge c. The synchroniser resets high, so the level
    before sample 0 counts as high and a rise needs a low sample before it. Returns the
    rises and the fall that ends the high run of each rise, where there is one.
    """
    # first sample that sees each edge
    index = np.where(times < first_ps, 0, (times - first_ps) // period_ps + 1)

    # last edge before each sample wins, which drops pulses shorter than a cycle
    last = np.ones(len(index), dtype=bool)
    last[:-1] = index[1:] != index[:-1]
    index, levels = index[last], levels[last]
    before = np.concatenate(([0], levels[:-1]))
    change = levels != before
    index, levels = index[change], levels[change]

    # high runs alternate with low runs from here, starting with a high one
    starts = index[levels == 1]
    ends = index[levels == 0]
    if len(starts) and starts[0] == 0:
        starts, ends = starts[1:], ends[1:]
    return starts, ends


def _pairs(pairs):
    if isinstance(pairs, bool) or not isinstance(pairs, (int, np.integer)) or not 0 <= pairs <= 255:
        raise TimerError(f"pairs {pairs!r} is not an 8-bit count")
    return int(pairs)


def _stall(stall):
    if isinstance(stall, bool) or not isinstance(stall, (int, np.integer)) or stall < 1:
        raise TimerError(f"stall {stall!r} is not a whole number of cycles")
    return int(stall)


def firsts(rises, pairs, stall=STALL_CYCLES):
    """Index into rises of the first rise of every closed window.

    A gap of more than stall cycles between two rises drops the window that holds it, and the
    next window starts at the rise that ends the gap.
    """
    span = 2 * _pairs(pairs)
    stall = _stall(stall)
    rises = np.asarray(rises)
    if span == 0 or len(rises) <= span:
        return np.zeros(0, dtype=np.int64)

    # runs of rises without a stall
    breaks = np.nonzero(np.diff(rises) > stall)[0] + 1
    run_starts = np.concatenate(([0], breaks))
    run_stops = np.concatenate((breaks, [len(rises)]))
    found = [start + np.arange((stop - start - 1) // span) * span
             for start, stop in zip(run_starts, run_stops)]
    return np.concatenate(found).astype(np.int64)


def windows(rises, ends, pairs, stall=STALL_CYCLES):
    """(high_odd, period_odd, high_even, period_even) of every closed window of 2 * pairs periods.

    The odd periods are the 1st, 3rd, ... of a window, the even ones the 2nd, 4th, ...
    """
    first = firsts(rises, pairs, stall)
    if len(first) == 0:
        return []
    rises = np.asarray(rises, dtype=np.int64)
    ends = np.asarray(ends, dtype=np.int64)
    index = first[:, None] + np.arange(2 * pairs)
    high = ends[index] - rises[index]
    period = rises[index + 1] - rises[index]
    found = [np.minimum(part.sum(axis=1), FULL)
             for part in (high[:, 0::2], period[:, 0::2], high[:, 1::2], period[:, 1::2])]
    return [tuple(int(value) for value in row) for row in zip(*found)]


def duty(window):
    """Duty of a window as the mean of its odd and its even ratio of high time to period.

    The duty that alternates from one period to the next cancels exactly in this mean, where it
    leaves an error of about e^2 * x / (1 - x^2) in the ratio over whole pairs.
    """
    try:
        high_odd, period_odd, high_even, period_even = (int(value) for value in window)
    except (TypeError, ValueError):
        raise TimerError(f"a window must hold four counts, got {window!r}") from None
    for high, period in ((high_odd, period_odd), (high_even, period_even)):
        if not 0 < period < FULL or not 0 <= high <= period:
            raise TimerError(f"high {high} and period {period} form no duty")
    return (high_odd / period_odd + high_even / period_even) / 2


def counts(rises, falls, pairs, period=CLOCK_PERIOD, first_edge=0.0, stall=STALL_CYCLES):
    """The timer's four counts of every closed window, for edges in seconds."""
    period_ps, first_ps = _clock(period, first_edge)
    times, levels = edge_list(rises, falls, period, first_edge)
    starts, ends = sampled(times, levels, period_ps, first_ps)
    return windows(starts, ends, pairs, stall)


def write_edges(path, rises, falls, period=CLOCK_PERIOD, first_edge=0.0):
    """Edge file for the testbench: time in ps and the new level of dout, one edge a line."""
    times, levels = edge_list(rises, falls, period, first_edge)
    with open(path, "w") as handle:
        handle.writelines(f"{t} {level}\n" for t, level in zip(times.tolist(), levels.tolist()))
    return len(times)


def write_counts(path, results):
    """Expected counts for the testbench: high_odd, period_odd, high_even and period_even, one window a line."""
    lines = []
    for window in results:
        if len(window) != 4:
            raise TimerError(f"a window must hold four counts, got {window!r}")
        lines.append(" ".join(str(int(value)) for value in window) + "\n")
    with open(path, "w") as handle:
        handle.writelines(lines)


def read_edges(path):
    """rises and falls in seconds from an edge file."""
    if not os.path.isfile(path):
        raise TimerError(f"no edge file {path}")
    times, levels = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or not fields[0].isdigit() or fields[1] not in ("0", "1"):
                raise TimerError(f"{path}:{number}: expected 'ps level', got {line.strip()!r}")
            times.append(int(fields[0]))
            levels.append(int(fields[1]))
    if not times:
        raise TimerError(f"{path}: no edges")
    expected = [(k + 1) % 2 for k in range(len(levels))]
    if levels != expected:
        raise TimerError(f"{path}: levels must alternate 1, 0, starting with a rise")
    seconds = np.array(times, dtype=np.int64) * 1e-12
    return seconds[0::2], seconds[1::2]
