import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import timer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
P = 15625
CLOCK = P * 1e-12


def square(high_cycles, period_cycles, count, start=100_000, first_edge=3_000):
    """Edges in seconds of a square wave whose high time and period are whole clock cycles."""
    rises = start + np.arange(count) * period_cycles * P
    return rises * 1e-12, (rises + high_cycles * P) * 1e-12, first_edge * 1e-12


def reference(times, levels, pairs, first_ps, cycles):
    """sdm_capture register by register, one clock edge at a time."""
    sync_first = sync_second = level_last = 1
    running, rises, target, high, period = False, 0, 0, 0, 0
    found = []
    edge, dout = 0, 0
    for c in range(cycles):
        at = first_ps + c * P
        while edge < len(times) and times[edge] < at:
            dout = levels[edge]
            edge += 1
        rise = sync_second and not level_last
        window_end = running and rise and rises + 1 == target
        if window_end:
            found.append((high, period))
        if rise and (not running or window_end):
            running, target, rises, high, period = pairs != 0, 2 * pairs, 0, 1, 1
        elif running:
            rises += rise
            period = min(period + 1, timer.FULL)
            high = min(high + sync_second, timer.FULL)
        sync_first, sync_second, level_last = dout, sync_first, sync_second
    return found


# known answers

def test_quarter_duty_to_the_cycle():
    rises, falls, first = square(16, 64, 9)
    assert timer.counts(rises, falls, 2, first_edge=first) == [(64, 256)] * 2
    assert timer.counts(rises, falls, 1, first_edge=first) == [(32, 128)] * 4


def test_factor_of_two_is_seen():
    rises, falls, first = square(16, 32, 9)
    assert timer.counts(rises, falls, 2, first_edge=first) == [(64, 128)] * 2
    rises, falls, first = square(16, 64, 9)
    assert timer.counts(rises, falls, 4, first_edge=first) == [(128, 512)]


def test_swapped_edges():
    rises, falls, first = square(16, 64, 9)
    with pytest.raises(timer.TimerError):
        timer.counts(falls, rises, 2, first_edge=first)

    # the same wave inverted: rising where it fell
    inverted = timer.counts(falls, rises[1:], 2, first_edge=first)
    assert inverted == [(192, 256)] * 2


def test_clock_phase_moves_no_whole_cycle_count():
    rises, falls, _ = square(16, 64, 9)
    for first_ps in (4, 7_812, 15_624, 15_625 + 100, 99_999):
        assert timer.counts(rises, falls, 2, first_edge=first_ps * 1e-12) == [(64, 256)] * 2


def test_pulse_within_one_cycle_is_lost():
    rises, falls, first = square(16, 64, 5)
    glitch = rises[1] + 40 * CLOCK + np.array([2e-12, 9e-12])
    rises = np.sort(np.append(rises, glitch[0]))
    falls = np.sort(np.append(falls, glitch[1]))
    assert timer.counts(rises, falls, 1, first_edge=first) == [(32, 128)] * 2


def test_edge_on_a_clock_edge_is_seen_one_cycle_later(tmp_path):
    # clock edge c at c * P; the first rise sits on edge 64, the others 5 ps after an edge
    rises = np.array([64 * P, 96 * P + 5, 128 * P + 5]) * 1e-12
    falls = np.array([80 * P + 5, 112 * P + 5]) * 1e-12
    assert timer.counts(rises, falls, 1, first_edge=0.0) == [(32, 64)]

    times, levels = timer.edge_list(rises, falls, first_edge=0.0)
    assert times.tolist() == [64 * P + 1, 80 * P + 5, 96 * P + 5, 112 * P + 5, 128 * P + 5]
    assert levels.tolist() == [1, 0, 1, 0, 1]

    path = tmp_path / "edges.txt"
    timer.write_edges(path, rises, falls, first_edge=0.0)
    assert path.read_text().splitlines()[0] == f"{64 * P + 1} 1"

    # 1 ps earlier the same rise is seen on edge 64
    rises[0] -= 1e-12
    assert timer.counts(rises, falls, 1, first_edge=0.0) == [(33, 65)]


def test_first_sample_high_is_no_rise():
    # dout rises before the first clock edge, so the synchroniser never sees it low
    rises = np.array([1_000, 40 * P, 80 * P, 120 * P]) * 1e-12 + 5e-12
    falls = np.array([20 * P, 60 * P, 100 * P]) * 1e-12 + 5e-12
    assert timer.counts(rises, falls, 1, first_edge=2 * CLOCK) == [(40, 80)]


def test_counts_saturate():
    rises = np.array([1e-6, 150e-3, 300e-3])
    falls = np.array([100e-3 + 1e-6, 250e-3])
    high, period = timer.counts(rises, falls, 1)[0]
    assert period == timer.FULL
    assert high == round(200e-3 / CLOCK)


def test_no_pairs_no_windows():
    rises, falls, first = square(16, 64, 9)
    assert timer.counts(rises, falls, 0, first_edge=first) == []
    assert timer.counts(rises[:4], falls[:4], 2, first_edge=first) == []


def test_file_case_reads_back(tmp_path):
    rises, falls = timer.read_edges(CASES / "capture_quarter_duty.edges")
    assert timer.counts(rises, falls, 2, first_edge=4e-12) == [(64, 256)] * 2

    counts = tmp_path / "expected.txt"
    timer.write_counts(counts, [(64, 256), (65, 257)])
    assert counts.read_text() == "64 256\n65 257\n"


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


def test_twenty_milliseconds_is_quick():
    rng = np.random.default_rng(1)
    periods = rng.uniform(0.8e-6, 1.2e-6, 20_000)
    rises = 1e-6 + np.cumsum(periods)
    falls = rises + np.append(periods[1:], 1e-6) * rng.uniform(0.3, 0.7, len(periods))
    start = time.perf_counter()
    found = timer.counts(rises[:-1], falls[:-1], 2, first_edge=5e-9)
    assert time.perf_counter() - start < 2.0
    assert len(found) == (len(rises) - 2) // 4
    assert sum(period for _, period in found) == pytest.approx((rises[4 * len(found)] - rises[0]) / CLOCK, abs=2)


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
