import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import post  # noqa: E402

DECK = """* offset
.param t_en=0.2u tsel1=0 tsel0=0
.param t_start=4u t_step=9u t_settle=2u t_stop=16u v_step=0.05
.param dvdd=1.2
"""
HIGH = 1.2
EDGE = 1e-10


def loop_wave(period, duty_zero, duty_stepped, step=9e-6, stop=16.2e-6, swing=0.5):
    """dout and vc of an ideal loop: vc falls while dout is high and rises while it is low,
    by the same swing, with the duty changing at the first rise after the step."""
    times, dout, vc = [0.0], [0.0], [1.4]
    rise = 0.25e-6
    while rise < stop:
        duty = duty_zero if rise < step else duty_stepped
        fall = rise + duty * period
        times += [rise, rise + EDGE, fall, fall + EDGE]
        dout += [0.0, HIGH, HIGH, 0.0]
        vc += [1.4 + swing, 1.4 + swing, 1.4, 1.4]
        rise += period
    grid = np.arange(0.0, stop, 2e-9)
    time = np.unique(np.concatenate([grid, times]))
    # vc runs straight between the turns at the edges
    turns_t = [0.0] + times[1::2]
    turns_v = [1.4] + list(vc[1::2])
    return {"time": time, "v(dout)": np.interp(time, times, dout), "v(xdut.vc)": np.interp(time, turns_t, turns_v)}


def write(folder, wave):
    with open(os.path.join(folder, "wave.txt"), "w") as handle:
        handle.write(" ".join(wave) + "\n")
        for row in zip(*wave.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK)


def figures(capsys, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["post.py", "offset"])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("period, duty_zero, offset_mv, freq_mhz", [
    (1e-6, 0.505, 0.005 / 0.9 * 1e3, 1.0),
    (0.5e-6, 0.49, -0.01 / 1.2 * 1e3, 2.0),
])
def test_known_offset_slope_and_frequency(tmp_path, capsys, monkeypatch, period, duty_zero, offset_mv, freq_mhz):
    write(tmp_path, loop_wave(period, duty_zero, 0.55))
    code, values = figures(capsys, tmp_path, monkeypatch)
    assert code == 0
    assert values["duty_zero_pct"] == pytest.approx(duty_zero * 100, abs=1e-3)
    assert values["slope_pct_per_mv"] == pytest.approx((0.55 - duty_zero) / 0.05 * 100 / 1e3, rel=1e-3)
    assert values["offset_mv"] == pytest.approx(offset_mv, rel=1e-3)
    assert values["freq_mhz"] == pytest.approx(freq_mhz, rel=1e-4)


def test_duty_falling_with_input_fails(tmp_path, capsys, monkeypatch):
    write(tmp_path, loop_wave(1e-6, 0.6, 0.55))
    assert figures(capsys, tmp_path, monkeypatch)[0] == 1


def test_waveform_without_vc_fails(tmp_path, capsys, monkeypatch):
    wave = loop_wave(1e-6, 0.505, 0.55)
    del wave["v(xdut.vc)"]
    write(tmp_path, wave)
    assert figures(capsys, tmp_path, monkeypatch)[0] == 1
