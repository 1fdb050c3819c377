import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 3.3
CURRENT = 8e-6
PAIR = 50e-9
EDGE = 2e-9


def dither_wave(first, second, gap=0.3e-6):
    """Power-up, en high for the pairs of first, low for gap, high for the pairs of second.

    Each list holds R1 for each pair after its enable, the first pair ending at the first rise
    of ph. R1 takes its new value 1 ns after each rise, and vmid sits at VDD/2 plus a slow wobble
    that the difference takes out.
    """
    points_en, points_ph, points_r = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, first[0])]
    start = 0.3e-6
    for levels in (first, second):
        points_en += [(start, 0.0), (start + EDGE, VDD)]
        points_r += [(start, points_r[-1][1]), (start + EDGE, levels[0])]
        for index, level in enumerate(levels[1:] + [levels[-1]], start=1):
            rise = start + index * PAIR
            points_ph += [(rise, 0.0), (rise + EDGE, VDD), (rise + PAIR / 2, VDD), (rise + PAIR / 2 + EDGE, 0.0)]
            points_r += [(rise + 1e-9, points_r[-1][1]), (rise + 1e-9 + EDGE, level)]
        stop = start + (len(levels) + 0.6) * PAIR
        points_en += [(stop, VDD), (stop + EDGE, 0.0)]
        start = stop + gap
    end = points_en[-2][0]
    points_en = points_en[:-1]
    time = np.unique(np.concatenate([np.arange(0.0, end, 1e-9)] + [[t for t, _ in p] for p in (points_en, points_ph)]))
    time = time[time <= end]
    mid = VDD / 2 + 0.01 * np.sin(2 * np.pi * time / 3e-6)
    resistance = np.interp(time, *zip(*points_r))
    return {"time": time, "v(vx)": mid + CURRENT * resistance, "v(vmid)": mid,
            "v(ph)": np.interp(time, *zip(*points_ph)), "v(en_a)": np.interp(time, *zip(*points_en))}


def write(folder, wave, params=".param vdd=3.3\n.param i_r1=8u\n"):
    (folder / "run.sp").write_text(f"* dither\n{params}")
    with open(folder / "wave.txt", "w") as handle:
        handle.write(" ".join(wave) + "\n")
        for row in zip(*wave.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


def measure(folder, capsys):
    post.dither(str(folder), post.schedule(str(folder)))
    return figures(capsys.readouterr().out)


def lfsr_levels(count, state=(1, 0, 1, 0, 0, 0, 1, 1, 1)):
    """R1 for the codes of x^9 + x^5 + 1 from state, 30 kOhm less 36 Ohm a code step.

    As in sdm_dither, a 1 is fed in while every stage holds 0.
    """
    state, levels = list(state), []
    for _ in range(count):
        levels.append(30e3 - 36.0 * sum(bit << index for index, bit in enumerate(state[:5])))
        state = [(state[4] ^ state[8]) | (not any(state))] + state[:-1]
    return levels


def test_lfsr_known_answer(tmp_path, capsys):
    levels = lfsr_levels(70)
    write(tmp_path, dither_wave(levels, levels[:20]))
    found = measure(tmp_path, capsys)
    window = np.array(levels[:64])
    assert found["distinct_steps"] == 32
    assert found["r1_mean_kohm"] == pytest.approx(window.mean() / 1e3, rel=1e-5)
    assert found["spread_pct"] == pytest.approx(31 * 36 / window.mean() * 100, rel=1e-4)
    assert found["step_max_pct"] == pytest.approx(np.max(np.abs(np.diff(window))) / window.mean() * 100, rel=1e-4)
    assert found["reset_mismatch"] == 0


def test_locked_register(tmp_path, capsys):
    # taps on one stage: zeros shift in and the code sticks at 0 after five pairs
    levels = [30e3 - 36.0 * code for code in (5, 10, 20, 8, 16)] + [30e3] * 65
    write(tmp_path, dither_wave(levels, levels[:20]))
    found = measure(tmp_path, capsys)
    assert found["distinct_steps"] == 6
    assert found["spread_pct"] == pytest.approx(20 * 36 / np.mean(levels[:64]) * 100, rel=1e-4)


def test_window_is_the_first_64_pairs(tmp_path, capsys):
    # the reset pair counts, the 65th does not
    levels = [30e3 + 100.0 * (index % 2) for index in range(70)]
    levels[0], levels[64] = 30.5e3, 29e3
    write(tmp_path, dither_wave(levels, levels[:20]))
    found = measure(tmp_path, capsys)
    assert found["distinct_steps"] == 3
    assert found["spread_pct"] == pytest.approx(500 / np.mean(levels[:64]) * 100, rel=1e-4)


def test_close_levels_are_one(tmp_path, capsys):
    # 0.005 % apart is one level, 0.06 % apart is two
    levels = [30e3, 30e3 * (1 + 5e-5), 30e3 * (1 + 6e-4)] * 22
    write(tmp_path, dither_wave(levels, levels[:20]))
    assert measure(tmp_path, capsys)["distinct_steps"] == 2


@pytest.mark.parametrize("rise, fall", [(500.0, 800.0), (800.0, 500.0)])
@pytest.mark.parametrize("rise_first", [True, False])
def test_largest_step_either_way(tmp_path, capsys, rise, fall, rise_first):
    up, down = (10, 40) if rise_first else (40, 10)
    levels = [30e3 + rise * (index >= up) - fall * (index >= down) for index in range(70)]
    write(tmp_path, dither_wave(levels, levels[:20]))
    found = measure(tmp_path, capsys)
    mean = np.mean(levels[:64])
    assert found["step_max_pct"] == pytest.approx(max(rise, fall) / mean * 100, rel=1e-4)
    assert found["spread_pct"] == pytest.approx((max(levels) - min(levels)) / mean * 100, rel=1e-4)


@pytest.mark.parametrize("changed", [[3], [0, 7, 15]])
def test_reset_mismatch_counts_pairs(tmp_path, capsys, changed):
    levels = lfsr_levels(70)
    again = levels[:20]
    for index in changed + [17]:
        again[index] += 100.0
    write(tmp_path, dither_wave(levels, again))
    assert measure(tmp_path, capsys)["reset_mismatch"] == len(changed)


@pytest.mark.parametrize("first, second", [(63, 20), (70, 15)])
def test_too_few_pairs_fails(tmp_path, first, second):
    write(tmp_path, dither_wave(lfsr_levels(first), lfsr_levels(second)))
    with pytest.raises(post.dc.WaveformError, match="pairs"):
        post.dither(str(tmp_path), post.schedule(str(tmp_path)))


def test_single_enable_fails(tmp_path):
    wave = dither_wave(lfsr_levels(70), lfsr_levels(20))
    wave["v(en_a)"] = np.where(wave["time"] > 0.3e-6, VDD, 0.0)
    write(tmp_path, wave)
    with pytest.raises(post.dc.WaveformError, match="en rises 1"):
        post.dither(str(tmp_path), post.schedule(str(tmp_path)))


def test_missing_column_fails(tmp_path):
    wave = dither_wave(lfsr_levels(70), lfsr_levels(20))
    del wave["v(vmid)"]
    write(tmp_path, wave)
    with pytest.raises(post.dc.WaveformError, match="v\\(vmid\\)"):
        post.dither(str(tmp_path), post.schedule(str(tmp_path)))


def test_missing_current_fails(tmp_path):
    write(tmp_path, dither_wave(lfsr_levels(70), lfsr_levels(20)), params=".param vdd=3.3\n")
    with pytest.raises(post.dc.WaveformError, match="i_r1"):
        post.dither(str(tmp_path), post.schedule(str(tmp_path)))


def test_garbled_waveform_exits_nonzero(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text("* dither\n.param vdd=3.3\n.param i_r1=8u\n")
    shutil.copy(CASES / "garbled_waveform.txt", tmp_path / "wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "dither"]) == 1
    assert "distinct_steps" not in capsys.readouterr().out


def zero_wave(levels, en_high=True):
    """en high and ph low from t = 0, a rise of ph every PAIR from PAIR on; R1 takes each pair's level
    1 ns after the rise that starts it, the first level from t = 0."""
    points_ph, points_r = [(0.0, 0.0)], [(0.0, levels[0])]
    for index, level in enumerate(levels[1:] + [levels[-1]], start=1):
        rise = index * PAIR
        points_ph += [(rise, 0.0), (rise + EDGE, VDD), (rise + PAIR / 2, VDD), (rise + PAIR / 2 + EDGE, 0.0)]
        points_r += [(rise + 1e-9, points_r[-1][1]), (rise + 1e-9 + EDGE, level)]
    end = (len(levels) + 0.6) * PAIR
    time = np.unique(np.concatenate([np.arange(0.0, end, 1e-9), [t for t, _ in points_ph if t <= end]]))
    mid = VDD / 2 + 0.01 * np.sin(2 * np.pi * time / 3e-6)
    en = np.full_like(time, VDD) if en_high else np.where(time < 0.2e-6, 0.0, VDD)
    return {"time": time, "v(vx)": mid + CURRENT * np.interp(time, *zip(*points_r)), "v(vmid)": mid,
            "v(ph)": np.interp(time, *zip(*points_ph)), "v(en_a)": en}


def measure_zero(folder, capsys):
    post.dither_zero(str(folder), post.schedule(str(folder)))
    return figures(capsys.readouterr().out)


def test_zero_start_escapes(tmp_path, capsys):
    # code 0 for the first pair, then 1, 2, 4, 8, 16, ...: 31 levels in 64 pairs
    levels = lfsr_levels(66, state=(0,) * 9)
    assert levels[:3] == [30e3, 30e3 - 36.0, 30e3 - 72.0]
    write(tmp_path, zero_wave(levels))
    found = measure_zero(tmp_path, capsys)
    assert found["distinct_steps"] == len(set(levels[:64])) == 31
    assert found["pairs_before_move"] == 1
    assert found["r1_start_kohm"] == pytest.approx(30.0, rel=1e-5)


def test_zero_start_late_escape(tmp_path, capsys):
    # four pairs at code 0 before the register leaves it
    levels = [30e3] * 3 + lfsr_levels(66, state=(0,) * 9)
    write(tmp_path, zero_wave(levels))
    found = measure_zero(tmp_path, capsys)
    assert found["pairs_before_move"] == 4
    assert found["distinct_steps"] == len(set(levels[:64]))


def test_zero_start_locked_fails_the_row(tmp_path, capsys):
    # no escape: the register stays at all zeros and R1 at code 0
    write(tmp_path, zero_wave([30e3] * 66))
    found = measure_zero(tmp_path, capsys)
    assert found["distinct_steps"] == 1 < 24
    assert found["pairs_before_move"] == 64


def test_zero_start_from_another_code_fails(tmp_path):
    # a run whose register did not start at all zeros (the .ic not taken) is no answer
    write(tmp_path, zero_wave(lfsr_levels(66)))
    with pytest.raises(post.dc.WaveformError, match="did not start at code 0"):
        post.dither_zero(str(tmp_path), post.schedule(str(tmp_path)))


def test_zero_start_en_low_at_power_up_fails(tmp_path):
    write(tmp_path, zero_wave(lfsr_levels(66, state=(0,) * 9), en_high=False))
    with pytest.raises(post.dc.WaveformError, match="en is not high"):
        post.dither_zero(str(tmp_path), post.schedule(str(tmp_path)))


def test_zero_start_too_few_pairs_fails(tmp_path):
    write(tmp_path, zero_wave(lfsr_levels(63, state=(0,) * 9)))
    with pytest.raises(post.dc.WaveformError, match="63 pairs"):
        post.dither_zero(str(tmp_path), post.schedule(str(tmp_path)))


def test_zero_start_missing_column_fails(tmp_path):
    wave = zero_wave(lfsr_levels(66, state=(0,) * 9))
    del wave["v(ph)"]
    write(tmp_path, wave)
    with pytest.raises(post.dc.WaveformError, match="v\\(ph\\)"):
        post.dither_zero(str(tmp_path), post.schedule(str(tmp_path)))


def test_zero_start_garbled_waveform_exits_nonzero(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text("* dither_zero\n.param vdd=3.3\n.param i_r1=8u\n")
    shutil.copy(CASES / "garbled_waveform.txt", tmp_path / "wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "dither_zero"]) == 1
    assert "distinct_steps" not in capsys.readouterr().out
