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


def deck_schedule(folder):
    """The deck's own .param lines, with the corner's supplies as signoff appends them."""
    text = (ROOT / "benches" / "procedure.sp").read_text()
    (folder / "run.sp").write_text(text.replace(".end\n", ".param vdd=3.3\n.param dvdd=1.2\n.end\n"))
    return post.schedule(folder)


def pulses(start, stop, period, duties):
    """Rise and fall times of a pulse train from start, duty alternating over duties, ending before stop."""
    edges, rise, index = [], start, 0
    while rise + period < stop:
        edges.append((rise, rise + duties[index % len(duties)] * period))
        rise += period
        index += 1
    return edges


def sequence_wave(values, zero=(0.495, 0.515), period=1e-6, pos=(0.83, 0.85), neg=(0.15, 0.17),
                levels=(-0.240, 0.260, 0.480, -0.470), mode01=(12e-6, 5e-6), drawn=(0.30e-6, 0.12e-6, 0.05e-6),
                read_errors=(0.002, -0.003, 0.004, -0.009)):
    """Waveforms that the tester's sequence would give, with known duties, pin levels and currents."""
    v = values
    mid = v["vdd"] / 2

    # dout: duty-cycle segments, frozen states, mode 01
    edges = pulses(v["t_on"] + 0.3e-6, v["t_pos"], period, zero)
    edges += pulses(v["t_pos"] + 0.1e-6, v["t_neg"], 2 * period, pos)
    edges += pulses(v["t_neg"] + 0.1e-6, v["t_vx"], 2 * period, neg)
    for on, off in ((v["t_vx"], v["t_vx_neg"]), (v["t_vo"], v["t_vo_neg"])):
        edges.append((on + v["t_off"] + 0.5e-6, off))
    if mode01:
        first, length = mode01
        edges += pulses(v["t_vc"] + v["t_off"] + first, v["t_stop"], length, (0.5,))
    dout = [(0.0, 0.7e-3), (v["t_on"], 0.7e-3)]
    for rise, fall in edges:
        dout += [(rise, 0.0), (rise + EDGE, HIGH), (fall, HIGH), (fall + EDGE, 0.0)]

    # tpin: a 2 us settling ramp after each step of a frozen mode, then flat up to the read
    pin = [(0.0, 0.0), (v["t_vx"] + v["t_off"], 0.0)]
    for step, level in zip((v["t_vx"] + v["t_off"], v["t_vx_neg"], v["t_vo"] + v["t_off"], v["t_vo_neg"]), levels):
        pin += [(step + EDGE, pin[-1][1]), (step + 2e-6, mid + level)]
    pin += [(v["t_vc"], pin[-1][1]), (v["t_vc"] + EDGE, 0.5)]

    # the selected nodes: vx and vo at the frozen levels, each pin level off by read_errors
    vx = [(0.0, mid), (v["t_vx"] + v["t_off"], mid)]
    vo = [(0.0, mid), (v["t_vo"] + v["t_off"], mid)]
    for node, steps, node_levels, node_errors in (
            (vx, (v["t_vx"] + v["t_off"], v["t_vx_neg"]), levels[:2], read_errors[:2]),
            (vo, (v["t_vo"] + v["t_off"], v["t_vo_neg"]), levels[2:], read_errors[2:])):
        for step, level, error in zip(steps, node_levels, node_errors):
            node += [(step + EDGE, node[-1][1]), (step + 2e-6, mid + level - error)]

    # supply currents: disabled until t_on, then running
    avdd, dvdd, iref = drawn
    on = v["t_on"]
    currents = {"i(vavdd)": [(0.0, -avdd), (on, -avdd), (on + EDGE, -90e-6)],
                "i(vdvdd)": [(0.0, -dvdd), (on, -dvdd), (on + EDGE, -2e-6)],
                "i(viref)": [(0.0, iref), (on, iref), (on + EDGE, 5e-6)]}

    end = v["t_stop"] + 10e-9
    columns = {"v(dout)": dout, "v(tpin)": pin, "v(xdut.vx)": vx, "v(xdut.vo)": vo, **currents}
    for points in columns.values():
        points.append((end, points[-1][1]))
        assert all(b[0] > a[0] for a, b in zip(points, points[1:]))
    grid = np.arange(0.0, end, 50e-9)
    time = np.unique(np.concatenate([grid] + [[t for t, _ in points] for points in columns.values()]))
    wave = {"time": time}
    for name, points in columns.items():
        wave[name] = np.interp(time, [t for t, _ in points], [x for _, x in points])
    return wave


def write(path, wave):
    with open(path, "w") as handle:
        handle.write(" ".join(wave) + "\n")
        for row in zip(*wave.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder with the deck's schedule and the project root holding the test's limits."""
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "model").mkdir()
    shutil.copy(CASES / "procedure_limits.json", tmp_path / "model" / "procedure_limits.json")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder, deck_schedule(folder)


def post_run(capsys):
    code, figures, _ = post_run_with_errors(capsys)
    return code, figures


def post_run_with_errors(capsys):
    code = post.main(["post.py", "procedure"])
    figures = {}
    output = capsys.readouterr()
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


# known answers

def test_known_readings(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    code, figures = post_run(capsys)
    assert code == 0
    assert figures["disabled_ua"] == pytest.approx(0.47, abs=1e-3)
    assert figures["dout_disabled_mv"] == pytest.approx(0.7, abs=1e-3)
    assert figures["duty_zero_pct"] == pytest.approx(50.5, abs=1e-3)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert figures["duty_pos_pct"] == pytest.approx(84.0, abs=1e-3)
    assert figures["duty_neg_pct"] == pytest.approx(16.0, abs=1e-3)
    assert figures["span_pp"] == pytest.approx(68.0, abs=1e-3)
    assert figures["thr_lo_mv"] == pytest.approx(-240.0, abs=0.01)
    assert figures["thr_hi_mv"] == pytest.approx(260.0, abs=0.01)
    assert figures["hyst_mv"] == pytest.approx(500.0, abs=0.01)
    assert figures["swing_hi_mv"] == pytest.approx(480.0, abs=0.01)
    assert figures["swing_lo_mv"] == pytest.approx(-470.0, abs=0.01)
    assert figures["swing_mv"] == pytest.approx(950.0, abs=0.01)
    assert figures["read_err_mv"] == pytest.approx(9.0, abs=0.01)
    window = values["t_stop"] - values["t_vc"] - values["t_off"]
    periods = len(np.arange(12e-6, window - 5e-6, 5e-6)) - 1
    assert periods >= 3
    assert figures["mode01_periods"] == periods
    assert figures["failed_steps"] == 0
    assert all(figures[f"step_{step}_failed"] == 0 for step in post.STEPS)


def test_limits_are_printed_beside_their_readings(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    _, figures = post_run(capsys)
    assert figures["duty_zero_pct_min"] == 49.0
    assert figures["duty_zero_pct_max"] == 51.0
    assert figures["disabled_ua_max"] == 1.0
    assert figures["mode01_periods_min"] == 2.0
    assert "disabled_ua_min" not in figures
    assert "thr_lo_mv_min" not in figures and "thr_lo_mv_max" not in figures


def test_window_of_the_limits_is_printed(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    text = Path("model/procedure_limits.json").read_text().replace('"offset_window_periods": 1024',
                                                                   '"offset_window_periods": 2048')
    Path("model/procedure_limits.json").write_text(text)
    code, figures = post_run(capsys)
    assert code == 0
    assert figures["offset_window_periods"] == 2048


def test_levels_are_read_against_half_of_the_runs_avdd(run, capsys):
    folder, values = run
    values = dict(values, vdd=3.0)
    write(folder / "wave.txt", sequence_wave(values))
    _, figures = post_run(capsys)
    assert figures["thr_lo_mv"] == pytest.approx(-240.0 - 150.0, abs=0.01)
    assert figures["hyst_mv"] == pytest.approx(500.0, abs=0.01)


# readings outside their limits

@pytest.mark.parametrize("change, name, value", [
    ({"zero": (0.515, 0.535)}, "duty_zero_pct", 52.5),
    ({"zero": (0.475, 0.495)}, "duty_zero_pct", 48.5),
    ({"period": 0.5e-6}, "freq_mhz", 2.0),
    ({"pos": (0.70, 0.72), "neg": (0.29, 0.31)}, "span_pp", 41.0),
    ({"levels": (0.260, -0.240, 0.480, -0.470)}, "hyst_mv", -500.0),
    ({"levels": (-0.240, 0.260, -0.470, 0.480)}, "swing_mv", -950.0),
    ({"levels": (-0.120, 0.130, 0.480, -0.470)}, "hyst_mv", 250.0),
    ({"mode01": None}, "mode01_periods", 0),
    ({"drawn": (1.5e-6, 0.1e-6, 0.0)}, "disabled_ua", 1.6),
])
def test_reading_outside_limit_is_counted(run, capsys, change, name, value):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values, **change))
    code, figures = post_run(capsys)
    assert code == 0
    assert figures[name] == pytest.approx(value, abs=1e-3)
    assert figures["failed_steps"] == 1


def test_two_failed_readings_are_two_steps(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values, zero=(0.515, 0.535), mode01=None))
    code, figures = post_run(capsys)
    assert code == 0
    assert figures["failed_steps"] == 2


def test_two_failed_readings_of_one_step_are_one_step(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values, zero=(0.515, 0.535), period=0.5e-6))
    code, figures, errors = post_run_with_errors(capsys)
    assert code == 0
    assert figures["duty_zero_pct"] == pytest.approx(52.5, abs=1e-3)
    assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert figures["failed_steps"] == 1
    assert figures["step_offset_failed"] == 1
    assert "failed steps offset\n" in errors


# the step with two failed readings comes first in one case and last in the other
@pytest.mark.parametrize("change, steps", [
    ({"zero": (0.515, 0.535), "period": 0.5e-6, "mode01": None}, ["offset", "mode01"]),
    ({"drawn": (1.5e-6, 0.1e-6, 0.0), "zero": (0.515, 0.535), "period": 0.5e-6}, ["disabled", "offset"]),
    ({"levels": (0.260, -0.240, -0.470, 0.480)}, ["thresholds", "swing"]),
])
def test_failed_steps_are_counted_and_named(run, capsys, change, steps):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values, **change))
    code, figures, errors = post_run_with_errors(capsys)
    assert code == 0
    assert figures["failed_steps"] == 2
    for step in post.STEPS:
        assert figures[f"step_{step}_failed"] == (step in steps)
    assert f"failed steps {', '.join(steps)}\n" in errors


def test_passing_run_names_no_step(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    _, _, errors = post_run_with_errors(capsys)
    assert "failed steps" not in errors


# checks that can't run

def test_missing_limits_file_fails(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    Path("model/procedure_limits.json").unlink()
    code, figures = post_run(capsys)
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("case", [
    "procedure_limits_truncated.json",
    "procedure_limits_text_value.json",
    "procedure_limits_unmeasured.json",
    "procedure_limits_no_bound.json",
    "procedure_limits_inverted.json",
])
def test_unusable_limits_fail(run, capsys, case):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    shutil.copy(CASES / case, "model/procedure_limits.json")
    code, figures = post_run(capsys)
    assert code == 1
    assert "failed_steps" not in figures


@pytest.mark.parametrize("case", [
    "procedure_limits_no_window.json",
    "procedure_limits_odd_window.json",
    "procedure_limits_text_window.json",
    "procedure_limits_fraction_window.json",
])
def test_limits_without_a_usable_window_fail(run, capsys, case):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    shutil.copy(CASES / case, "model/procedure_limits.json")
    code, figures, errors = post_run_with_errors(capsys)
    assert code == 1
    assert figures == {}
    assert "offset_window_periods" in errors


def test_garbled_waveform_fails(run, capsys):
    folder, _ = run
    shutil.copy(CASES / "garbled_waveform.txt", folder / "wave.txt")
    assert post_run(capsys)[0] == 1


def test_missing_waveform_fails(run, capsys):
    assert post_run(capsys)[0] == 1


def test_waveform_without_tpin_fails(run, capsys):
    folder, values = run
    wave = sequence_wave(values)
    del wave["v(tpin)"]
    write(folder / "wave.txt", wave)
    assert post_run(capsys)[0] == 1


@pytest.mark.parametrize("errors, worst", [((-0.012, 0.003, 0.004, -0.001), 12.0),
                                           ((0.001, 0.003, 0.004, -0.0125), 12.5),
                                           ((0.0, 0.0, 0.0, 0.0), 0.0)])
def test_read_error_is_the_worst_of_the_four_levels(run, capsys, errors, worst):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values, read_errors=errors))
    code, figures = post_run(capsys)
    assert code == 0
    assert figures["read_err_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("node", ["v(xdut.vx)", "v(xdut.vo)"])
def test_waveform_without_a_selected_node_fails(run, capsys, node):
    folder, values = run
    wave = sequence_wave(values)
    del wave[node]
    write(folder / "wave.txt", wave)
    assert post_run(capsys)[0] == 1


def test_run_cut_short_fails(run, capsys):
    folder, values = run
    wave = sequence_wave(values)
    keep = wave["time"] < values["t_stop"] - 1e-6
    write(folder / "wave.txt", {name: column[keep] for name, column in wave.items()})
    assert post_run(capsys)[0] == 1


def test_stopped_loop_at_zero_input_fails(run, capsys):
    folder, values = run
    wave = sequence_wave(values)
    window = (wave["time"] > values["t_on"]) & (wave["time"] < values["t_pos"])
    wave["v(dout)"][window] = 0.0
    write(folder / "wave.txt", wave)
    assert post_run(capsys)[0] == 1


def test_deck_lacking_a_step_time_fails(run, capsys):
    folder, values = run
    write(folder / "wave.txt", sequence_wave(values))
    deck = (folder / "run.sp").read_text().replace("t_vo_neg=", "t_vo_late=")
    (folder / "run.sp").write_text(deck)
    assert post_run(capsys)[0] == 1


# the deck's timeline

def test_deck_steps_in_order(tmp_path):
    v = deck_schedule(tmp_path)
    steps = ["t_on", "t_count", "t_pos", "t_neg", "t_vx", "t_vx_neg", "t_vo", "t_vo_neg", "t_vc", "t_stop"]
    times = [v[name] for name in steps]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert v["t_count"] - v["t_on"] >= 5e-6
    assert v["t_off"] >= 1e-6
    assert v["t_read"] < min(v["t_vx_neg"] - v["t_vx"], v["t_vo"] - v["t_vx_neg"]) - v["t_off"]
    tran = [line.split() for line in (tmp_path / "run.sp").read_text().splitlines() if line.startswith(".tran")]
    assert len(tran) == 1
    assert post.spice_number(tran[0][2]) == pytest.approx(v["t_stop"])
    assert post.spice_number(tran[0][4]) <= 5e-9


def test_mode01_is_counted_over_the_testers_window(tmp_path):
    v = deck_schedule(tmp_path)
    assert v["t_stop"] - v["t_vc"] - v["t_off"] == pytest.approx(50e-6)
