import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HIGH = 1.2
EDGE = 2e-9
SLOPE = 1.75  # duty per volt, 0.175 %/mV
SPLIT = 0.02  # swap phases alternate the duty by +-2 pp, which a pair cancels


def inlined(path):
    """The deck with our own includes in place, as signoff writes run.sp."""
    lines = []
    for line in path.read_text().splitlines(keepends=True):
        if line.startswith(".include $ROOT/"):
            lines.append(inlined(ROOT / line.split("$ROOT/")[1].strip()))
        else:
            lines.append(line)
    return "".join(lines)


def deck_text():
    text = inlined(ROOT / "benches" / "ripple.sp")
    return text.replace(".end\n", ".param vdd=3.3\n.param dvdd=1.2\n.end\n")


def schedule(folder, text=None):
    (folder / "run.sp").write_text(text or deck_text())
    return post.schedule(folder)


def pair_edges(start, period, duties):
    """Rise and fall times of two periods a pair, the pair's duty split between its periods."""
    edges, rise = [], start
    for duty in duties:
        for split in (SPLIT, -SPLIT):
            edges.append((rise, rise + (duty + split) * period))
            rise += period
    return edges


def ripple_wave(values, mean_mv, amplitude_mv=0.0, crest=0, sign=1, stepped_mv=None, period=1e-6):
    """dout with a +v_step segment, then pairs whose input-referred error is a sine at the ripple frequency.

    The sine reaches sign * amplitude_mv at the middle of counted pair number crest. The step segment sits at
    v_step above mean_mv (or at stepped_mv), so the slope is SLOPE exactly.
    """
    step = 0.5 + SLOPE * ((mean_mv if stepped_mv is None else stepped_mv) * 1e-3 + values["v_step"])
    edges = pair_edges(values["t_start"] + 0.3e-6, period, [step] * 3)
    first = values["t_step"] + values["t_settle"] + 0.1e-6
    middles = first + period * (2 * np.arange(int((values["t_stop"] - first) / (2 * period)) + 1) + 1)
    angle = 2 * np.pi * values["f_ripple"] * (middles - middles[crest]) + sign * np.pi / 2
    errors = mean_mv + amplitude_mv * np.sin(angle)
    edges += pair_edges(first, period, 0.5 + SLOPE * errors * 1e-3)
    end = values["t_stop"] + 10e-9
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        if fall + EDGE < end:
            points += [(rise, 0.0), (rise + EDGE, HIGH), (fall, HIGH), (fall + EDGE, 0.0)]
    points.append((end, 0.0))
    time = np.unique(np.concatenate([np.arange(0.0, points[-1][0], 50e-9), [t for t, _ in points]]))
    return {"time": time, "v(dout)": np.interp(time, [t for t, _ in points], [v for _, v in points])}


def write(path, wave):
    with open(path, "w") as handle:
        handle.write(" ".join(wave) + "\n")
        for row in zip(*wave.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path, schedule(tmp_path)


def post_run(capsys):
    code = post.main(["post.py", "ripple"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# known answers; five pairs fill a 10 us ripple cycle, so the pairs step by 72 degrees
# of the sine, and the count window holds twelve pairs, 2.4 cycles
LOBE = np.sin(np.radians(54))


@pytest.mark.parametrize("mean, amplitude, crest, sign, peak", [
    (0.6, 4.0, 1, 1, 4.6),
    (-0.6, 4.0, 1, -1, 4.6),
    (0.6, 4.0, 3, -1, 0.6 + 4.0 * LOBE),
    (-0.6, 4.0, 3, 1, 0.6 + 4.0 * LOBE),
])
def test_known_peak_and_mean(run, capsys, mean, amplitude, crest, sign, peak):
    folder, values = run
    write(folder / "wave.txt", ripple_wave(values, mean, amplitude, crest, sign))
    code, figures = post_run(capsys)
    assert code == 0
    assert figures["pairs"] == 12
    assert figures["cycles"] == pytest.approx(2.4, abs=1e-3)
    assert figures["slope_pct_per_mv"] == pytest.approx(0.175, rel=1e-4)
    assert figures["peak_mv"] == pytest.approx(peak, abs=2e-3)
    assert figures["mean_mv"] == pytest.approx(mean, abs=2e-3)


def test_peak_is_taken_against_half_not_the_mean(run, capsys):
    folder, values = run
    write(folder / "wave.txt", ripple_wave(values, 3.0))
    _, figures = post_run(capsys)
    assert figures["peak_mv"] == pytest.approx(3.0, abs=2e-3)
    assert figures["mean_mv"] == pytest.approx(3.0, abs=2e-3)


def test_mean_is_not_pulled_by_the_part_cycle(run, capsys):
    # the 0.4 cycle beyond two whole ones is the positive lobe, which pulls a plain mean up
    folder, values = run
    wave = ripple_wave(values, 0.0, 4.4, crest=11)
    write(folder / "wave.txt", wave)
    _, figures = post_run(capsys)
    assert figures["mean_mv"] == pytest.approx(0.0, abs=2e-3)
    periods = post.dc.whole_periods(wave["time"], wave["v(dout)"], HIGH / 2, 12e-6, 37e-6)
    plain = (periods.duty - 0.5) / (SLOPE * 1e-3)
    assert plain > 0.4


def test_mean_with_pairs_off_the_cycle(run, capsys):
    folder, values = run
    write(folder / "wave.txt", ripple_wave(values, -0.3, 4.4, crest=2, period=0.93e-6))
    _, figures = post_run(capsys)
    assert figures["mean_mv"] == pytest.approx(-0.3, abs=2e-3)


def test_slope_comes_from_the_step(run, capsys):
    folder, values = run
    write(folder / "wave.txt", ripple_wave(values, 0.0, 1.0, stepped_mv=25.0))
    _, figures = post_run(capsys)
    assert figures["slope_pct_per_mv"] == pytest.approx(0.175 * 75 / 50, rel=1e-4)


# checks that can't run

def test_missing_waveform_fails(run, capsys):
    assert post_run(capsys)[0] == 1


def test_garbled_waveform_fails(run, capsys):
    folder, _ = run
    shutil.copy(CASES / "garbled_waveform.txt", folder / "wave.txt")
    assert post_run(capsys)[0] == 1


def test_deck_without_ripple_frequency_fails(run, capsys):
    folder, values = run
    write(folder / "wave.txt", ripple_wave(values, 1.0))
    schedule(folder, deck_text().replace("f_ripple=", "f_supply="))
    assert post_run(capsys)[0] == 1


def test_less_than_a_cycle_of_pairs_fails(run, capsys):
    folder, values = run
    write(folder / "wave.txt", ripple_wave(values, 1.0))
    schedule(folder, deck_text().replace("t_stop=37u", "t_stop=20u"))
    assert post_run(capsys)[0] == 1


def test_stopped_loop_under_ripple_fails(run, capsys):
    folder, values = run
    wave = ripple_wave(values, 1.0)
    wave["v(dout)"][wave["time"] > values["t_step"]] = 0.0
    write(folder / "wave.txt", wave)
    assert post_run(capsys)[0] == 1


def test_falling_slope_fails(run, capsys):
    folder, values = run
    write(folder / "wave.txt", ripple_wave(values, 1.0, stepped_mv=-60.0))
    assert post_run(capsys)[0] == 1


# the deck

def test_ripple_is_set_after_the_fixture(tmp_path):
    assert "ripple=0 " in (ROOT / "benches" / "fixture.sp").read_text()
    values = schedule(tmp_path)
    assert values["ripple"] == pytest.approx(0.05)
    assert values["f_ripple"] == pytest.approx(100e3)
    assert values["t_ripple"] <= values["t_step"] + values["t_settle"]


def test_count_window_holds_two_cycles_at_the_slowest_loop(tmp_path):
    values = schedule(tmp_path)
    slowest = 1 / 0.6e6
    window = values["t_stop"] - values["t_step"] - values["t_settle"]
    assert window - 3 * slowest >= 2 / values["f_ripple"] - 1e-12
    tran = [line.split() for line in (tmp_path / "run.sp").read_text().splitlines() if line.startswith(".tran")]
    assert post.spice_number(tran[0][2]) == pytest.approx(values["t_stop"])
