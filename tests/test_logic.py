import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from model import timer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
P = 15625
RESULT = ("failures", "windows")


@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    return logic.build(tmp_path_factory.mktemp("logic"))


def arguments(edges, expected, first_edge_ps, pairs, stalls=0):
    return [f"+edges={edges}", f"+expected={expected}", f"+first_edge_ps={first_edge_ps}", f"+pairs={pairs}",
            f"+stalls={stalls}"]


def square(high_cycles, period_cycles, start=100_000):
    """rises and falls in seconds of whole-cycle periods, given high time and length of each."""
    rises = start + np.concatenate(([0], np.cumsum(period_cycles[:-1]))) * P
    return rises * 1e-12, (rises + np.asarray(high_cycles) * P) * 1e-12


# result lines

def test_parse_reads_every_figure():
    text = "window 3 at 100 ps: high 1, period 2, expected 1, 3\nfailures = 2\nwindows = 40\n$finish called\n"
    assert logic.parse(text, RESULT) == {"failures": 2, "windows": 40}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "windows = 4\n",
    "failures = 0\nwindows = four\n",
    "failures = -1\nwindows = 4\n",
    "failures = 0 \nwindows = 4 windows\n",
    "failures = 0\nfailures = 0\nwindows = 4\n",
    "failures: 0\nwindows = 4\n",
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, RESULT)


# the testbench against the timer, dout with pulses shorter than a clock cycle

@pytest.mark.parametrize("seed", range(4))
def test_glitchy_dout_matches_the_model(programs, tmp_path, seed):
    rng = np.random.default_rng(seed)
    gaps = np.where(rng.random(600) < 0.2, rng.integers(1, P, 600), rng.integers(P, 40 * P, 600))
    times = 1_000 + np.cumsum(gaps)
    first_edge_ps = int(rng.integers(4, P))
    pairs = int(rng.integers(1, 4))
    rises, falls = times[0::2] * 1e-12, times[1::2] * 1e-12
    timer.write_edges(tmp_path / "edges", rises, falls, first_edge=first_edge_ps * 1e-12)
    expected = timer.counts(rises, falls, pairs, first_edge=first_edge_ps * 1e-12)
    timer.write_counts(tmp_path / "expected", expected)

    result = logic.simulate(programs[logic.BENCH], arguments(tmp_path / "edges", tmp_path / "expected",
                                                             first_edge_ps, pairs), tmp_path / "run.log", RESULT)
    assert result == {"failures": 0, "windows": len(expected)}


def test_alternating_square_wave_to_the_cycle(programs, tmp_path):
    # odd periods 168 high of 192 cycles, even ones 84 of 112
    result = logic.simulate(programs[logic.BENCH],
                            arguments(CASES / "capture_alternating.edges", CASES / "capture_alternating.expected", 4, 2),
                            tmp_path / "run.log", RESULT)
    assert result == {"failures": 0, "windows": 2}


@pytest.mark.parametrize("text", [
    "32 128 32 128\n32 128 32 129\n",
    "32 128 32 128\n32 128 33 128\n",
    "32 128 32 128\n32 129 32 128\n",
    "32 128 32 128\n31 128 32 128\n",
])
def test_wrong_expectation_fails(programs, tmp_path, text):
    rises, falls = timer.read_edges(CASES / "capture_quarter_duty.edges")
    timer.write_edges(tmp_path / "edges", rises, falls, first_edge=4e-12)
    (tmp_path / "expected").write_text(text)
    result = logic.simulate(programs[logic.BENCH], arguments(tmp_path / "edges", tmp_path / "expected", 4, 2),
                            tmp_path / "run.log", RESULT)
    assert result == {"failures": 1, "windows": 2}


def test_odd_and_even_swapped_fail(programs, tmp_path):
    (tmp_path / "expected").write_text("168 224 336 384\n168 224 336 384\n")
    result = logic.simulate(programs[logic.BENCH],
                            arguments(CASES / "capture_alternating.edges", tmp_path / "expected", 4, 2),
                            tmp_path / "run.log", RESULT)
    assert result == {"failures": 2, "windows": 2}


def test_missing_and_extra_windows_fail(programs, tmp_path):
    rises, falls = timer.read_edges(CASES / "capture_quarter_duty.edges")
    timer.write_edges(tmp_path / "edges", rises, falls, first_edge=4e-12)
    for text, failures in (("32 128 32 128\n", 1), ("32 128 32 128\n" * 3, 1)):
        (tmp_path / "expected").write_text(text)
        result = logic.simulate(programs[logic.BENCH], arguments(tmp_path / "edges", tmp_path / "expected", 4, 2),
                                tmp_path / "run.log", RESULT)
        assert result["failures"] == failures


def test_nothing_compared_is_no_pass(programs, tmp_path):
    rises, falls = timer.read_edges(CASES / "capture_quarter_duty.edges")
    timer.write_edges(tmp_path / "edges", rises[:2], falls[:2], first_edge=4e-12)
    (tmp_path / "expected").write_text("")
    result = logic.simulate(programs[logic.BENCH], arguments(tmp_path / "edges", tmp_path / "expected", 4, 2),
                            tmp_path / "run.log", RESULT)
    assert result["windows"] == 0
    assert result["failures"] > 0


@pytest.mark.parametrize("edges, expected", [
    ("capture_garbled.edges", "capture_quarter_duty.expected"),
    ("capture_quarter_duty.edges", "capture_garbled.expected"),
    ("capture_unknown_level.edges", "capture_quarter_duty.expected"),
    ("capture_quarter_duty.edges", "capture_extra_field.expected"),
    ("capture_quarter_duty.edges", "capture_two_counts.expected"),
    ("absent.edges", "capture_quarter_duty.expected"),
])
def test_garbled_input_stops_the_testbench(programs, tmp_path, edges, expected):
    with pytest.raises(logic.BenchError):
        logic.simulate(programs[logic.BENCH], arguments(CASES / edges, CASES / expected, 4, 2),
                       tmp_path / "run.log", RESULT)


def test_missing_plusarg_stops_the_testbench(programs, tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate(programs[logic.BENCH], [f"+edges={CASES / 'capture_quarter_duty.edges'}"],
                       tmp_path / "run.log", RESULT)
    full = arguments(CASES / "capture_quarter_duty.edges", CASES / "capture_quarter_duty.expected", 4, 2)
    with pytest.raises(logic.BenchError):
        logic.simulate(programs[logic.BENCH], full[:-1], tmp_path / "run.log", RESULT)


# stall

def test_stall_limit_matches_the_model():
    match = re.search(r"parameter int STALL_CYCLES = (\d+)", logic.RTL.read_text())
    assert match and int(match.group(1)) == timer.STALL_CYCLES


@pytest.mark.parametrize("longest, stalls", [(timer.STALL_CYCLES, 0), (timer.STALL_CYCLES + 1, 1)])
def test_stall_limit_to_the_cycle(programs, tmp_path, longest, stalls):
    # the 6th period lasts longest cycles, high for 20 of them
    periods = np.full(16, 64)
    periods[5] = longest
    rises, falls = square(np.full(16, 20), periods)
    expected = timer.counts(rises, falls, 1, first_edge=4e-12)
    assert len(expected) == 7 - stalls
    timer.write_edges(tmp_path / "edges", rises, falls, first_edge=4e-12)
    timer.write_counts(tmp_path / "expected", expected)
    for told, failures in ((stalls, 0), (1 - stalls, 1)):
        result = logic.simulate(programs[logic.BENCH],
                                arguments(tmp_path / "edges", tmp_path / "expected", 4, 1, told),
                                tmp_path / "run.log", RESULT)
        assert result == {"failures": failures, "windows": len(expected)}


@pytest.mark.parametrize("level", ["high", "low"])
def test_stuck_window_is_not_presented(programs, tmp_path, level):
    # against the windows of a count without the stall, which keeps the stuck window, the RTL fails
    periods = np.full(16, 64)
    periods[5] = 3000
    highs = np.full(16, 20)
    if level == "high":
        highs[5] = 2990
    rises, falls = square(highs, periods)
    kept = timer.counts(rises, falls, 1, first_edge=4e-12)
    unstalled = timer.counts(rises, falls, 1, first_edge=4e-12, stall=1 << 20)
    assert len(unstalled) == len(kept) + 1
    timer.write_edges(tmp_path / "edges", rises, falls, first_edge=4e-12)
    found = []
    for expected in (kept, unstalled):
        timer.write_counts(tmp_path / "expected", expected)
        found.append(logic.simulate(programs[logic.BENCH],
                                    arguments(tmp_path / "edges", tmp_path / "expected", 4, 1, 1),
                                    tmp_path / "run.log", RESULT)["failures"])
    assert found[0] == 0
    assert found[1] > 0


def test_reset_bench_is_clean(programs, tmp_path):
    result = logic.simulate(programs[logic.RESET_BENCH], [], tmp_path / "reset.log",
                            ("unknown_outputs", "failures", "samples", "windows"))
    assert result["unknown_outputs"] == 0
    assert result["failures"] == 0
    assert result["samples"] > 1000
    assert result["windows"] > 10


def test_bench_without_icarus_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr
    assert "failures" not in done.stdout


# the bench on copies of the project

def bench_on_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    done = subprocess.run([sys.executable, "benches/logic.py"], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return logic.parse(done.stdout, ("failures", "unknown_outputs", "cases", "windows"))


def test_clean_copy_passes(tmp_path):
    figures = bench_on_copy(tmp_path)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["cases"] >= 27
    assert figures["windows"] > 1000


def test_planted_odd_count_is_caught(tmp_path):
    figures = bench_on_copy(tmp_path, ROOT / "tests" / "faults" / "capture_odd_count.patch")
    assert figures["failures"] > 0
    assert figures["windows"] > 1000
