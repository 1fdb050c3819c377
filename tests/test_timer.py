import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, timer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
P = 15625
CLOCK = P * 1e-12


def square(high_cycles, period_cycles, count, start=100_000, first_edge=3_000):
    """Edges in seconds of a square wave whose high time and period are whole clock cycles.

    high_cycles and period_cycles may be pairs, (odd, even), for periods that alternate.
    """
    highs = np.resize(np.atleast_1d(high_cycles), count)
    periods = np.resize(np.atleast_1d(period_cycles), count)
    rises = start + np.concatenate(([0], np.cumsum(periods[:-1]))) * P
    return rises * 1e-12, (rises + highs * P) * 1e-12, first_edge * 1e-12


def reference(times, levels, pairs, first_ps, cycles, stall=timer.STALL_CYCLES):
    """sdm_capture register by register, one clock edge at a time."""
    sync_first = sync_second = level_last = 1
    running, rises, target, quiet = False, 0, 0, 0
    counts = [0, 0, 0, 0]
    found = []
    edge, dout = 0, 0
    for c in range(cycles):
        at = first_ps + c * P
        while edge < len(times) and times[edge] < at:
            dout = levels[edge]
            edge += 1
        rise = sync_second and not level_last
        window_end = running and rise and rises + 1 == target
        timeout = not rise and quiet == stall - 1
        if window_end:
            found.append(tuple(counts))
        if rise:
            quiet = 0
        elif not timeout:
            quiet += 1
        if rise and (not running or window_end):
            running, target, rises, counts = pairs != 0, 2 * pairs, 0, [1, 1, 0, 0]
        elif timeout:
            running = False
        elif running:
            even = (rises & 1) ^ rise
            rises += rise
            counts[2 * even + 1] = min(counts[2 * even + 1] + 1, timer.FULL)
            counts[2 * even] = min(counts[2 * even] + sync_second, timer.FULL)
        sync_first, sync_second, level_last = dout, sync_first, sync_second
    return found


# known answers

def test_quarter_duty_to_the_cycle():
    rises, falls, first = square(16, 64, 9)
    assert timer.counts(rises, falls, 2, first_edge=first) == [(32, 128, 32, 128)] * 2
    assert timer.counts(rises, falls, 1, first_edge=first) == [(16, 64, 16, 64)] * 4


def test_odd_and_even_periods_apart():
    # odd periods 16 high of 64, even ones 24 of 32
    rises, falls, first = square((16, 24), (64, 32), 10)
    assert timer.counts(rises, falls, 2, first_edge=first) == [(32, 128, 48, 64)] * 2
    assert timer.counts(rises, falls, 1, first_edge=first) == [(16, 64, 24, 32)] * 4

    # one period later the window starts on an even period, so the two swap
    assert timer.counts(rises[1:], falls[1:], 2, first_edge=first) == [(48, 64, 32, 128)] * 2


def test_factor_of_two_is_seen():
    rises, falls, first = square(16, 32, 9)
    assert timer.counts(rises, falls, 2, first_edge=first) == [(32, 64, 32, 64)] * 2
    rises, falls, first = square(16, 64, 9)
    assert timer.counts(rises, falls, 4, first_edge=first) == [(64, 256, 64, 256)]


def test_swapped_edges():
    rises, falls, first = square((16, 8), 64, 9)
    with pytest.raises(timer.TimerError):
        timer.counts(falls, rises, 2, first_edge=first)

    # the same wave inverted: rising where it fell
    inverted = timer.counts(falls, rises[1:], 2, first_edge=first)
    assert inverted == [(96, 112, 112, 144)] * 2


def test_clock_phase_moves_no_whole_cycle_count():
    rises, falls, _ = square((16, 24), (64, 32), 9)
    for first_ps in (4, 7_812, 15_624, 15_625 + 100, 99_999):
        assert timer.counts(rises, falls, 2, first_edge=first_ps * 1e-12) == [(32, 128, 48, 64)] * 2


def test_pulse_within_one_cycle_is_lost():
    rises, falls, first = square(16, 64, 5)
    glitch = rises[1] + 40 * CLOCK + np.array([2e-12, 9e-12])
    rises = np.sort(np.append(rises, glitch[0]))
    falls = np.sort(np.append(falls, glitch[1]))
    assert timer.counts(rises, falls, 1, first_edge=first) == [(16, 64, 16, 64)] * 2


def test_pulse_across_a_clock_edge_is_a_period():
    # a 9 ps pulse across the clock edge 40 cycles into the second period splits it in two
    rises, falls, _ = square(16, 64, 6)
    clock_edge = math.ceil(rises[1] * 1e12 / P + 40) * P
    glitch = (clock_edge + np.array([-2, 7])) * 1e-12
    rises = np.sort(np.append(rises, glitch[0]))
    falls = np.sort(np.append(falls, glitch[1]))
    assert timer.counts(rises, falls, 1, first_edge=0.0) == [(16, 64, 16, 40), (1, 24, 16, 64), (16, 64, 16, 64)]


def test_edge_on_a_clock_edge_is_seen_one_cycle_later(tmp_path):
    # clock edge c at c * P; the first rise sits on edge 64, the others 5 ps after an edge
    rises = np.array([64 * P, 96 * P + 5, 128 * P + 5]) * 1e-12
    falls = np.array([80 * P + 5, 112 * P + 5]) * 1e-12
    assert timer.counts(rises, falls, 1, first_edge=0.0) == [(16, 32, 16, 32)]

    times, levels = timer.edge_list(rises, falls, first_edge=0.0)
    assert times.tolist() == [64 * P + 1, 80 * P + 5, 96 * P + 5, 112 * P + 5, 128 * P + 5]
    assert levels.tolist() == [1, 0, 1, 0, 1]

    path = tmp_path / "edges.txt"
    timer.write_edges(path, rises, falls, first_edge=0.0)
    assert path.read_text().splitlines()[0] == f"{64 * P + 1} 1"

    # 1 ps earlier the same rise is seen on edge 64
    rises[0] -= 1e-12
    assert timer.counts(rises, falls, 1, first_edge=0.0) == [(17, 33, 16, 32)]


def test_first_sample_high_is_no_rise():
    # dout rises before the first clock edge, so the synchroniser never sees it low
    rises = np.array([1_000, 40 * P, 80 * P, 120 * P]) * 1e-12 + 5e-12
    falls = np.array([20 * P, 60 * P, 100 * P]) * 1e-12 + 5e-12
    assert timer.counts(rises, falls, 1, first_edge=2 * CLOCK) == [(20, 40, 20, 40)]


def test_counts_saturate():
    # two odd periods of 150 ms overflow period_odd, their 100 ms high times do not
    rises = np.array([1e-6, 150e-3, 150.5e-3, 300e-3, 300.5e-3])
    falls = np.array([100e-3 + 1e-6, 150.2e-3, 250.5e-3, 300.2e-3])
    high_odd, period_odd, high_even, period_even = timer.counts(rises, falls, 2, stall=1 << 30)[0]
    assert period_odd == timer.FULL
    assert high_odd == pytest.approx(200e-3 / CLOCK, abs=1)
    assert high_even == pytest.approx(0.4e-3 / CLOCK, abs=1)
    assert period_even == pytest.approx(1e-3 / CLOCK, abs=1)
    with pytest.raises(timer.TimerError):
        timer.duty((high_odd, period_odd, high_even, period_even))


def test_no_pairs_no_windows():
    rises, falls, first = square(16, 64, 9)
    assert timer.counts(rises, falls, 0, first_edge=first) == []
    assert timer.counts(rises[:4], falls[:4], 2, first_edge=first) == []


def test_file_case_reads_back(tmp_path):
    rises, falls = timer.read_edges(CASES / "capture_quarter_duty.edges")
    assert timer.counts(rises, falls, 2, first_edge=4e-12) == [(32, 128, 32, 128)] * 2
    rises, falls = timer.read_edges(CASES / "capture_alternating.edges")
    assert timer.counts(rises, falls, 2, first_edge=4e-12) == [(336, 384, 168, 224)] * 2

    counts = tmp_path / "expected.txt"
    timer.write_counts(counts, [(32, 128, 32, 128), (33, 129, 31, 127)])
    assert counts.read_text() == "32 128 32 128\n33 129 31 127\n"
    with pytest.raises(timer.TimerError):
        timer.write_counts(counts, [(64, 256)])


# stall

def test_period_of_the_stall_limit_is_kept():
    rises, falls, first = square(16, timer.STALL_CYCLES, 9)
    assert timer.counts(rises, falls, 2, first_edge=first) == [(32, 2048, 32, 2048)] * 2
    rises, falls, first = square(16, timer.STALL_CYCLES + 1, 9)
    assert timer.counts(rises, falls, 2, first_edge=first) == []


@pytest.mark.parametrize("stuck", ["high", "low"])
def test_stuck_dout_drops_its_window(stuck):
    # the 5th period lasts 2000 cycles, held high or low
    highs = np.full(14, 16)
    periods = np.full(14, 64)
    periods[4] = 2000
    if stuck == "high":
        highs[4] = 1990
    rises, falls, first = square(highs, periods, 14)
    # the window of periods 5 to 8 is dropped, the next starts at the 6th rise
    assert timer.counts(rises, falls, 2, first_edge=first) == [(32, 128, 32, 128)] * 3
    assert timer.firsts(timer.sampled(*timer.edge_list(rises, falls, first_edge=first), P, 3_000)[0],
                        2).tolist() == [0, 5, 9]


# odd and even duty

def additive(x, e, k, count):
    """Periods whose duty alternates as (1 + x +- e) / 2 and whose length is k / (1 - (x +- e)^2) cycles."""
    duty = (1 + x + e * np.array([1, -1])) / 2
    period = k / (1 - (x + e * np.array([1, -1])) ** 2)
    return np.resize(duty * period, count), np.resize(period, count)


def test_duty_is_the_mean_of_the_two_ratios():
    assert timer.duty((32, 128, 48, 64)) == pytest.approx(0.5)
    assert timer.duty((48, 64, 32, 128)) == pytest.approx(0.5)
    assert timer.duty((336, 384, 168, 224)) == pytest.approx(0.8125, abs=1e-12)
    assert timer.duty((0, 64, 32, 32)) == pytest.approx(0.5)


def test_mean_is_exact_where_the_pair_ratio_is_not():
    # x = 0.625 and e = 0.125 in whole cycles: 168 high of 192, then 84 high of 112
    highs, periods = additive(0.625, 0.125, 84, 9)
    assert highs[:2].tolist() == pytest.approx([168, 84]) and periods[:2].tolist() == pytest.approx([192, 112])
    rises, falls, first = square(np.rint(highs).astype(int), np.rint(periods).astype(int), 9)
    for window in timer.counts(rises, falls, 2, first_edge=first):
        assert timer.duty(window) == 0.8125
        pair = (window[0] + window[2]) / (window[1] + window[3])
        assert pair - 0.8125 == pytest.approx(0.125 ** 2 * 0.625 / (1 - 0.625 ** 2), rel=0.05)


def test_mean_through_the_loop_model_with_large_alternation():
    # OTA1 with an alternating current that adds to the charging and takes from the discharging
    params = loop.Parameters.ideal(delay=15e-9)
    step = 0.047 * 4e-6 * np.array([[1.0], [-1.0]])
    params.i_up = params.i_up + step
    params.i_down = params.i_down - step
    edges = loop.dout_edges(params, 0.2, 400e-6)
    found = timer.counts(edges.rises, edges.falls, 8, first_edge=5e-9)
    duty = np.mean([timer.duty(window) for window in found])
    pair = np.mean([(w[0] + w[2]) / (w[1] + w[3]) for w in found])
    assert abs(duty - 0.85) < 0.0003
    assert pair - 0.85 > 0.002


def test_scaled_currents_favour_the_pair_ratio():
    # The model's own alternation scales OTA1's currents by 1 +- a instead. The pair ratio is then
    # the exact one and the mean reads (1 + x) / 2 * (1 - x a^2) / (1 - x^2 a^2), 0.18 pp low here.
    params = loop.Parameters.ideal(delay=15e-9, alternation=0.1)
    edges = loop.dout_edges(params, 0.2, 400e-6)
    found = timer.counts(edges.rises, edges.falls, 8, first_edge=5e-9)
    duty = np.mean([timer.duty(window) for window in found])
    pair = np.mean([(w[0] + w[2]) / (w[1] + w[3]) for w in found])
    assert abs(pair - 0.85) < 0.0003
    assert duty - 0.85 == pytest.approx(0.85 * ((1 - 0.7 * 0.01) / (1 - 0.49 * 0.01) - 1), abs=0.0004)


@pytest.mark.parametrize("window", [None, (32, 128, 48), (32, 128, 48, 64, 1), ("a", 128, 48, 64),
                                    (32, 0, 48, 64), (32, 128, 48, 0), (129, 128, 48, 64), (32, 128, -1, 64)])
def test_garbled_window_has_no_duty(window):
    with pytest.raises(timer.TimerError):
        timer.duty(window)


# against a cycle-by-cycle copy of the RTL

@pytest.mark.parametrize("seed", range(12))
def test_matches_register_copy(seed):
    rng = np.random.default_rng(seed)
    gaps = np.where(rng.random(400) < 0.2, rng.integers(1, P, 400), rng.integers(P, 12 * P, 400))
    times = 1_000 + np.cumsum(gaps)
    first_ps = int(rng.integers(4, 2 * P))
    pairs = int(rng.integers(1, 4))
    rises, falls = times[0::2] * 1e-12, times[1::2] * 1e-12
    shifted, levels = timer.edge_list(rises, falls, first_edge=first_ps * 1e-12)
    cycles = int((shifted[-1] - first_ps) // P) + 4
    expected = reference(shifted.tolist(), levels.tolist(), pairs, first_ps, cycles)
    assert len(expected) >= 3
    assert timer.counts(rises, falls, pairs, first_edge=first_ps * 1e-12) == expected


@pytest.mark.parametrize("seed", range(6))
def test_stalls_match_register_copy(seed):
    # a stall limit of 14 cycles, so that some of the random periods cross it
    rng = np.random.default_rng(100 + seed)
    gaps = np.where(rng.random(600) < 0.2, rng.integers(1, P, 600), rng.integers(P, 9 * P, 600))
    times = 1_000 + np.cumsum(gaps)
    first_ps = int(rng.integers(4, 2 * P))
    pairs = int(rng.integers(1, 3))
    rises, falls = times[0::2] * 1e-12, times[1::2] * 1e-12
    shifted, levels = timer.edge_list(rises, falls, first_edge=first_ps * 1e-12)
    cycles = int((shifted[-1] - first_ps) // P) + 4
    expected = reference(shifted.tolist(), levels.tolist(), pairs, first_ps, cycles, stall=14)
    found = timer.counts(rises, falls, pairs, first_edge=first_ps * 1e-12, stall=14)
    assert len(expected) >= 3
    assert found == expected
    assert len(found) < len(timer.counts(rises, falls, pairs, first_edge=first_ps * 1e-12))


def test_twenty_milliseconds_is_quick():
    rng = np.random.default_rng(1)
    periods = rng.uniform(0.8e-6, 1.2e-6, 20_000)
    rises = 1e-6 + np.cumsum(periods)
    falls = rises + np.append(periods[1:], 1e-6) * rng.uniform(0.3, 0.7, len(periods))
    start = time.perf_counter()
    found = timer.counts(rises[:-1], falls[:-1], 2, first_edge=5e-9)
    assert time.perf_counter() - start < 2.0
    assert len(found) == (len(rises) - 2) // 4
    total = sum(window[1] + window[3] for window in found)
    assert total == pytest.approx((rises[4 * len(found)] - rises[0]) / CLOCK, abs=2)


# inputs that must fail

@pytest.mark.parametrize("rises, falls", [
    (None, [2e-6]),
    ([1e-6, np.nan], [2e-6]),
    ([1e-6, 3e-6], [2e-6, 4e-6, 5e-6]),
    ([1e-6, 3e-6, 5e-6], [2e-6]),
    ([1e-6, 2.5e-6], [3e-6]),
    ([0.0, 3e-6], [2e-6]),
    ([[1e-6], [3e-6]], [2e-6]),
    (["a", "b"], [2e-6]),
])
def test_garbled_edges_fail(rises, falls):
    with pytest.raises(timer.TimerError):
        timer.counts(rises, falls, 1)


@pytest.mark.parametrize("pairs", [-1, 256, 1.5, "2", None, True])
def test_bad_pairs_fail(pairs):
    rises, falls, first = square(16, 64, 9)
    with pytest.raises(timer.TimerError):
        timer.counts(rises, falls, pairs, first_edge=first)


@pytest.mark.parametrize("stall", [0, -5, 10.5, "1024", None, True])
def test_bad_stall_fails(stall):
    rises, falls, first = square(16, 64, 9)
    with pytest.raises(timer.TimerError):
        timer.counts(rises, falls, 2, first_edge=first, stall=stall)


@pytest.mark.parametrize("period, first_edge", [(15.6255e-9, 0.0), (0.0, 0.0), (CLOCK, -1e-9), (np.nan, 0.0)])
def test_bad_clock_fails(period, first_edge):
    rises, falls, _ = square(16, 64, 9)
    with pytest.raises(timer.TimerError):
        timer.counts(rises, falls, 1, period=period, first_edge=first_edge)


def test_missing_or_garbled_edge_file_fails(tmp_path):
    with pytest.raises(timer.TimerError):
        timer.read_edges(tmp_path / "absent.edges")
    for text in ("", "100 1\n200 x\n", "100 1\n200 1\n", "100 0\n", "1e5 1\n", "100 1 7\n"):
        path = tmp_path / "garbled.edges"
        path.write_text(text)
        with pytest.raises(timer.TimerError):
            timer.read_edges(path)
