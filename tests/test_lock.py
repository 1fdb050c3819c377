"""Short tests of the timer-lock sweep, the tester's long count and the period dither in the loop model."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import lock, loop, procedure  # noqa: E402


def lfsr_factors(spread=0.05):
    """Trip factors of a 9-bit LFSR's low five bits, as the dither steps R1."""
    state, codes = 1, []
    for _ in range(511):
        codes.append(state & 31)
        state = ((state << 1) | (((state >> 8) ^ (state >> 4)) & 1)) & 511
    codes = np.array(codes)
    return 1 + spread * (codes / 31 - 0.5) / (1 - spread / 2 * (codes[0] / 31 * 2 - 1))


# the count

def test_counted_quarter_duty_known_answer():
    rises = 0.3 + 10.0 * np.arange(5)
    falls = rises[:-1] + 2.5
    # clock edges at whole cycles: each high run holds 2 samples; half a cycle later, 3
    assert lock.counted(rises, falls, np.array(0.0)) == pytest.approx(0.2)
    assert lock.counted(rises, falls, np.array(0.5)) == pytest.approx(0.3)


def test_counted_swapped_edges_differ():
    rises = 0.3 + 10.0 * np.arange(5)
    falls = rises[:-1] + 7.5
    assert lock.counted(rises, falls, np.array(0.0)) == pytest.approx(0.7)


def test_odd_even_mean_is_exact_under_alternation():
    high = np.array([3.0, 14.0, 3.0, 14.0])
    period = np.array([10.0, 20.0, 10.0, 20.0])
    assert loop.odd_even_duty(high, period) == pytest.approx((0.3 + 0.7) / 2)
    assert high.sum() / period.sum() == pytest.approx(34 / 60)
    # the other parity first gives the same mean
    assert loop.odd_even_duty(high[::-1], period[::-1]) == pytest.approx(0.5)


def test_sweep_refuses_a_coarse_grid_or_uneven_edges():
    rises = np.arange(600.0)
    falls = rises[:-1] + 0.5
    with pytest.raises(lock.LockError):
        lock.sweep(rises, falls, step=0.02)
    with pytest.raises(lock.LockError):
        lock.sweep(rises, falls, trials=8)
    with pytest.raises(lock.LockError):
        lock.sweep(rises, falls[:-2])


# lock and its cure

def test_odd_whole_cycle_period_locks_without_dither():
    # 63 cycles with half of it high: every high run starts at the same clock phase
    params = loop.Parameters.ideal(delay=15e-9)
    rises, falls = lock.idle_edges(params)
    grid, rms = lock.sweep(rises, falls, low=62.8, high=63.2, trials=16)
    assert rms.max() == pytest.approx(50 / 63, rel=0.05)
    assert abs(grid[np.argmax(rms)] - 63.0) < 0.02


def test_dither_breaks_the_lock():
    params = loop.Parameters.ideal(delay=15e-9)
    params.dither = lfsr_factors()
    rises, falls = lock.idle_edges(params)
    grid, rms = lock.sweep(rises, falls, low=62.8, high=63.2, trials=16)
    assert rms.max() < 0.15


def test_worst_counts_windows_of_the_given_length(monkeypatch):
    params = loop.Parameters.ideal(delay=15e-9)
    params.dither = lfsr_factors()
    seen = []
    sweep = lock.sweep

    def recorded(rises, falls, **options):
        seen.append((options["periods"], len(falls)))
        return sweep(rises, falls, **options)

    monkeypatch.setattr(lock, "sweep", recorded)
    short, _ = lock.worst(params, low=62.8, high=63.2, trials=16)
    long, _ = lock.worst(params, periods=1024, low=62.8, high=63.2, trials=16)
    assert seen[0][0] == 256 and seen[1][0] == 1024
    assert seen[1][1] >= 1024 + 2
    # four times the periods: about half the error while the window is short against the dither's cycle
    assert 0.35 < long / short < 0.7


def test_worst_default_window_is_256_periods():
    params = loop.Parameters.ideal(delay=15e-9)
    params.dither = lfsr_factors()
    assert lock.worst(params, low=62.8, high=63.2, trials=16) == lock.worst(
        params, periods=256, low=62.8, high=63.2, trials=16)


@pytest.mark.parametrize("periods", [255, 0, -256, 256.0, True])
def test_worst_refuses_a_window_of_no_whole_pairs(periods):
    with pytest.raises(lock.LockError):
        lock.worst(loop.Parameters.ideal(delay=15e-9), periods=periods, low=62.8, high=63.2, trials=16)


# the tester's count over several capture windows

def test_added_windows_count_as_one_long_window():
    params = loop.Parameters.ideal()
    joined = procedure.count(params, 0.1, np.random.default_rng(5), pairs=32, windows=4)
    single = procedure.count(params, 0.1, np.random.default_rng(5), pairs=128)
    assert joined == single
    duty, freq = loop.duty_and_frequency(params, 0.1)
    assert joined[0] == pytest.approx(duty, abs=2 / 256 / 64)
    assert joined[1] == pytest.approx(freq, rel=1e-3)


@pytest.mark.parametrize("periods, windows", [(256, 1), (1024, 4), (2048, 8)])
def test_capture_windows_of_a_count(periods, windows):
    assert procedure.capture_windows(periods) == windows


@pytest.mark.parametrize("periods", [0, 128, 1000, 1024.0, True])
def test_count_of_no_whole_capture_windows_fails(periods):
    with pytest.raises(ValueError):
        procedure.capture_windows(periods)


@pytest.mark.parametrize("errors", [{"typical": 0.04, "fast_hot": 0.09}, {"typical": 0.09, "fast_hot": 0.04}])
def test_guard_band_takes_the_worst_corner(monkeypatch, errors):
    asked = []

    def worst(params, periods):
        asked.append(periods)
        return errors[params.corner], 50.0

    # the duty of the 40 noise runs alternates by 0.0004 either side of 1/2
    duties = iter([0.5004, 0.4996] * 20)
    monkeypatch.setattr(lock, "worst", worst)
    monkeypatch.setattr(procedure, "noise_duty", lambda params, rng, periods: next(duties))
    corners = []
    for name in errors:
        corner = loop.Parameters.ideal()
        corner.corner = name
        corners.append(corner)
    guard = procedure.guard_band(corners, corners[0], 1024, np.random.default_rng(1))
    noise = 0.04 * np.sqrt(40 / 39)
    assert asked == [1024, 1024]
    assert guard["worst_count"] == 0.09
    assert guard["noise"] == pytest.approx(noise, rel=1e-9)
    assert guard["guard_pp"] == pytest.approx(3 * np.hypot(0.09, noise), rel=1e-9)


# dither in the loop

def test_dither_scales_the_period_of_its_pair():
    params = loop.Parameters.ideal()
    plain = loop.dout_edges(params, 0.0, 12e-6)
    params.dither = np.array([1.0, 1.1])
    stepped = loop.dout_edges(params, 0.0, 12e-6)
    # rises 1, 3, 5 step the code: the lower level after rise 1 and the upper at rise 2 use code 1
    assert np.diff(plain.rises)[1] == pytest.approx(np.diff(stepped.rises)[1] / 1.1, rel=1e-9)
    # rise 3 steps to code 2, whose factor is 1 again: the period after it starts from a code-1 level
    assert np.diff(stepped.rises)[2] > np.diff(plain.rises)[2] * 1.01
    assert np.diff(stepped.rises)[3] == pytest.approx(np.diff(plain.rises)[3], rel=1e-9)


def test_dither_leaves_the_pair_duty_at_zero_input():
    params = loop.Parameters.ideal(delay=10e-9)
    params.dither = lfsr_factors()
    duty, _ = loop.duty_and_frequency(params, 0.0, first_rise=3)
    assert duty == pytest.approx(0.5, abs=0.002)


def test_window_from_rise_one_leaves_no_settling():
    with pytest.raises(loop.ParameterError):
        loop.duty_and_frequency(loop.Parameters.ideal(), 0.0, first_rise=1)


@pytest.mark.parametrize("factors", [[0.0, 1.0], [1.0, 5.0], []])
def test_garbled_dither_fails(factors):
    params = loop.Parameters.ideal()
    params.dither = np.array(factors)
    with pytest.raises(loop.ParameterError):
        params.check()
