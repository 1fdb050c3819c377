import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402


def write_run(folder, t_back, edges, t_stop=16e-6, high=1.2):
    """dout high until t_back, then low, then the given (rise, fall) pulses."""
    (folder / "run.sp").write_text(f"* overrange\n.param t_back={t_back:g} t_stop={t_stop:g}\n.param dvdd=1.2\n")
    time = np.arange(0, t_stop, 1e-9)
    level = (time < t_back).astype(float)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = 1.0
    with open(folder / "wave.txt", "w") as handle:
        handle.write("time v(dout)\n")
        for t, v in zip(time, level * high):
            handle.write(f"{t:.9e} {v:.6e}\n")


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


@pytest.mark.parametrize("first, period", [(1.0e-6, 1e-6), (2.0e-6, 0.8e-6)])
def test_recovery_known_answer(tmp_path, capsys, first, period):
    t_back = 8e-6
    edges = [(t_back + first + k * period, t_back + first + k * period + 0.3 * period) for k in range(8)]
    write_run(tmp_path, t_back, edges, t_stop=t_back + first + 8.5 * period)
    post.overrange(str(tmp_path), post.schedule(str(tmp_path)))
    found = figures(capsys.readouterr().out)
    assert found["recovery_us"] == pytest.approx((first + period) * 1e6, abs=0.01)
    assert found["duty_after_pct"] == pytest.approx(30, abs=0.3)
    assert found["frozen_dout_v"] == pytest.approx(1.2, abs=0.01)


def test_no_restart_fails(tmp_path):
    write_run(tmp_path, 8e-6, [(9e-6, 9.5e-6)])
    with pytest.raises(post.dc.WaveformError):
        post.overrange(str(tmp_path), post.schedule(str(tmp_path)))
