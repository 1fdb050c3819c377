"""Error of the 64 MHz timer's count at zero input, over a fine sweep of the idle period.

When the loop's period sits near a whole or half number of timer cycles, the edges keep their
phase against the clock from period to period and the rounding of each edge stops averaging
out. The period dither breaks that lock. We take the model's exact edges at zero input over
whole dither cycles, stretch their time scale so that the mean period is P timer cycles, and
count windows of 256 periods from random rises at random clock phases, odd and even periods
apart as sdm_capture counts them. The figure is the worst rms error over the sweep.
"""

import numpy as np

from . import loop

PERIODS = 256
LOW, HIGH, STEP = 43.0, 107.0, 0.01
TRIALS = 256
CHUNK = 128


class LockError(ValueError):
    pass


def idle_edges(params, cycles=3, window=PERIODS):
    """Exact rises and falls at zero input from enable's first rise over whole dither cycles, in s."""
    _, frequency = loop.duty_and_frequency(params, 0.0)
    periods = 2 * len(params.dither) * cycles + window + 4
    edges = loop.dout_edges(params, 0.0, 1.1 * (periods + 2) / frequency, first_rise=1)
    if len(edges.falls) < periods:
        raise LockError(f"the idle record holds {len(edges.falls)} periods, need {periods}")
    return edges.rises[:periods + 1], edges.falls[:periods]


def windows(rises, falls, starts, periods=PERIODS):
    """Rises (periods + 1) and falls (periods) of windows that begin at the given rise indices."""
    offsets = np.arange(periods + 1)
    return rises[starts[:, None] + offsets], falls[starts[:, None] + offsets[:-1]]


def counted(rises, falls, phases):
    """The timer's odd/even duty of each window, edges in clock cycles, clock edges at phase + k.

    A sample sees an edge at the first clock edge after it, so an edge at t is counted from
    sample floor(t - phase) + 1, as model/timer.py counts it.
    """
    shift = phases[..., None]
    rise_index = np.floor(rises - shift)
    fall_index = np.floor(falls - shift)
    return loop.odd_even_duty(fall_index - rise_index[..., :-1], np.diff(rise_index, axis=-1))


def sweep(rises, falls, low=LOW, high=HIGH, step=STEP, trials=TRIALS, seed=1, periods=PERIODS):
    """rms count error in pp against the mean period in timer cycles, and the grid of periods."""
    if not (0 < step <= 0.01 and low < high and trials >= 12):
        raise LockError(f"sweep {low} to {high} cycles in steps of {step} with {trials} trials is too coarse")
    count = len(falls)
    if len(rises) != count + 1 or count < periods + 2:
        raise LockError(f"{len(rises)} rises and {count} falls do not make {periods} whole periods")
    rng = np.random.default_rng(seed)
    starts = rng.integers(0, count - periods, trials)
    phases = rng.random(trials)
    rise_window, fall_window = windows(rises, falls, starts, periods)

    # the true duty is the long-run one of the exact edges, which the windows' charge term leaves
    whole = 2 * ((count - 1) // 2)
    true = loop.odd_even_duty(falls[:whole] - rises[:whole], np.diff(rises[:whole + 1]))
    mean_period = (rises[whole] - rises[0]) / whole

    grid = np.arange(low, high + step / 2, step)
    rms = np.empty(len(grid))
    for first in range(0, len(grid), CHUNK):
        scale = grid[first:first + CHUNK, None, None] / mean_period
        duty = counted(rise_window[None] * scale, fall_window[None] * scale, np.broadcast_to(phases, (len(scale), trials)))
        rms[first:first + CHUNK] = np.sqrt(np.mean((duty - true) ** 2, axis=1)) * 100
    return grid, rms


def worst(params, periods=PERIODS, **options):
    """Worst rms count error in pp over the sweep of windows of the given periods, and the period
    in cycles where it occurs."""
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 2 or periods % 2:
        raise LockError(f"a window of {periods!r} periods holds no whole pairs")
    rises, falls = idle_edges(params, window=periods)
    grid, rms = sweep(rises, falls, periods=periods, **options)
    index = int(np.argmax(rms))
    return float(rms[index]), float(grid[index])
