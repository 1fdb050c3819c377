"""Short tests of the loop model, its parameter file, the trip measurement and the spectrum."""

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import blocks, loop, netlist, spectrum  # noqa: E402

I_B, G_A, C_INT, THRESHOLD = 4e-6, 14e-6, 3.9e-12, 0.25


def ideal(**changes):
    values = dict(i_b=I_B, g_a=G_A, c_int=C_INT, threshold=THRESHOLD)
    values.update(changes)
    return loop.Parameters.ideal(**values)


# loop equations

def test_idle_frequency_of_ideal_parameters():
    duty, frequency = loop.duty_and_frequency(ideal(), 0.0)
    assert frequency == pytest.approx(I_B / (4 * C_INT * THRESHOLD), rel=1e-9)
    assert duty == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("vin", [-0.15, -0.05, 0.1, 0.2])
def test_duty_of_ideal_parameters(vin):
    duty, frequency = loop.duty_and_frequency(ideal(), vin)
    assert duty == pytest.approx(0.5 + G_A * vin / (2 * I_B), abs=1e-12)
    assert frequency == pytest.approx(I_B / (4 * C_INT * THRESHOLD) * (1 - (G_A * vin / I_B) ** 2), rel=1e-9)


def test_factor_of_two_and_sign_are_seen():
    _, base = loop.duty_and_frequency(ideal(), 0.0)
    _, double = loop.duty_and_frequency(ideal(c_int=2 * C_INT), 0.0)
    assert double == pytest.approx(base / 2, rel=1e-9)
    high, _ = loop.duty_and_frequency(ideal(), 0.1)
    low, _ = loop.duty_and_frequency(ideal(), -0.1)
    assert high > 0.5 > low
    assert high - 0.5 == pytest.approx(0.5 - low, abs=1e-12)


def test_delay_adds_four_delays_to_the_period():
    _, plain = loop.duty_and_frequency(ideal(), 0.0)
    duty, delayed = loop.duty_and_frequency(ideal(delay=10e-9), 0.0)
    assert 1 / delayed == pytest.approx(1 / plain + 2 * 10e-9 * 2, rel=1e-9)
    assert duty == pytest.approx(0.5, abs=1e-12)


def test_alternating_phase_error_cancels_over_a_pair():
    params = ideal()
    params.i_up = params.i_up * np.array([[1.02], [0.98]])
    params.i_down = params.i_down * np.array([[0.98], [1.02]])
    edges = loop.dout_edges(params, 0.0, 10e-6)
    highs = edges.falls[:6] - edges.rises[:6]
    periods = np.diff(edges.rises[:7])
    single = highs / periods
    assert abs(single[0] - single[1]) > 0.01
    assert highs[2:4].sum() / periods[2:4].sum() == pytest.approx(0.5, abs=2e-4)


def test_input_outside_the_grid_fails():
    with pytest.raises(loop.ParameterError):
        loop.duty_and_frequency(ideal(), 0.6)


def test_stalled_loop_fails():
    with pytest.raises(loop.ParameterError):
        loop.duty_and_frequency(ideal(), 0.3)


# the start from vss and the turn charges

def with_start(params, vmid=1.65, factor=None, stop=1e-6):
    time = np.linspace(0.0, stop, int(round(stop / 10e-9)) + 1)
    params.start = loop.Start(time, np.ones(len(time) - 1) if factor is None else factor(time[:-1]), vmid)
    return params


def with_turn_charges(params, late, charge, phases=(0, 1)):
    for trip in (params.upper, params.lower):
        for phase in phases:
            trip.late[phase] = late
            trip.charge[phase] = charge
    return params


def test_zero_terms_keep_the_ideal_equations():
    params = with_turn_charges(with_start(ideal()), 0.0, 0.0)
    for vin in (0.0, 0.1):
        duty, frequency = loop.duty_and_frequency(params, vin)
        x = G_A * vin / I_B
        assert frequency == pytest.approx(I_B / (4 * C_INT * THRESHOLD) * (1 - x * x), rel=1e-9)
        assert duty == pytest.approx(0.5 + x / 2, abs=1e-12)


@pytest.mark.parametrize("stop", [1e-6, 3e-6])
def test_first_rise_from_vss_known_answer(stop):
    # no current for 100 ns, then I_B from vss (1.65 V below vmid) to the trip 0.25 V above vmid
    params = with_start(ideal(), factor=lambda t: np.where(t < 99e-9, 0.0, 1.0), stop=stop)
    rises = loop.dout_edges(params, 0.0, 5e-6).rises
    assert rises[0] == pytest.approx(100e-9 + (1.65 + THRESHOLD) * C_INT / I_B, rel=1e-9)
    assert rises[1] - rises[0] == pytest.approx(4 * C_INT * THRESHOLD / I_B, rel=1e-9)


def test_first_rise_follows_the_start_current_and_input():
    # twice the current over the first 500 ns saves 500 ns; +0.1 V adds gA vin to I_B
    base = loop.dout_edges(with_start(ideal()), 0.0, 5e-6).rises[0]
    fast = loop.dout_edges(with_start(ideal(), factor=lambda t: np.where(t < 499e-9, 2.0, 1.0)), 0.0, 5e-6).rises[0]
    assert base - fast == pytest.approx(500e-9, rel=1e-9)
    high = loop.dout_edges(with_start(ideal()), 0.1, 5e-6).rises[0]
    assert high == pytest.approx((1.65 + THRESHOLD) * C_INT / (I_B + G_A * 0.1), rel=1e-9)


def test_window_from_a_later_rise_ignores_the_start():
    plain = loop.duty_and_frequency(ideal(), 0.1, first_rise=5)
    assert loop.duty_and_frequency(with_start(ideal()), 0.1, first_rise=5) == pytest.approx(plain, rel=1e-12)


@pytest.mark.parametrize("term", ["late", "charge"])
def test_turn_charge_lengthens_the_period(term):
    # each of the two turns adds Q (1/I_in + 1/I_out)
    charge = 2e-15
    params = with_turn_charges(ideal(), charge if term == "late" else 0.0, charge if term == "charge" else 0.0)
    for vin in (0.0, 0.1):
        _, plain = loop.duty_and_frequency(ideal(), vin)
        _, slow = loop.duty_and_frequency(params, vin)
        up, down = I_B + G_A * vin, I_B - G_A * vin
        assert 1 / slow - 1 / plain == pytest.approx(2 * charge * (1 / up + 1 / down), rel=1e-6)


def test_late_and_turn_charges_split_the_period_differently():
    # a late trip delays its own edge: high time gains 2Q/I_down, low time 2Q/I_up;
    # a turn charge falls after the edge: each half gains Q (1/I_up + 1/I_down)
    charge, vin = 2e-15, 0.1
    up, down = I_B + G_A * vin, I_B - G_A * vin
    plain = loop.dout_edges(ideal(), vin, 12e-6)
    high, period = plain.falls[2] - plain.rises[2], plain.rises[3] - plain.rises[2]
    late = loop.dout_edges(with_turn_charges(ideal(), charge, 0.0), vin, 12e-6)
    assert late.falls[2] - late.rises[2] - high == pytest.approx(2 * charge / down, rel=1e-6)
    assert late.rises[3] - late.rises[2] - period == pytest.approx(2 * charge * (1 / up + 1 / down), rel=1e-6)
    turn = loop.dout_edges(with_turn_charges(ideal(), 0.0, charge), vin, 12e-6)
    assert turn.falls[2] - turn.rises[2] - high == pytest.approx(charge * (1 / up + 1 / down), rel=1e-6)


def test_turn_charge_follows_the_phase_of_its_ramp():
    # a charge in phase 1 of the upper turn only: rise 1 ends a phase 0 ramp, rise 2 a phase 1 ramp
    charge = 3e-15
    params = ideal()
    params.upper.charge[1] = charge
    edges = loop.dout_edges(params, 0.0, 6e-6)
    highs = edges.falls[:2] - edges.rises[:2]
    assert highs[1] - highs[0] == pytest.approx(2 * charge / I_B, rel=1e-6)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(ideal(delay=3e-9).to_json())
    loaded = loop.Parameters.load(str(path))
    assert loop.duty_and_frequency(loaded, 0.1) == pytest.approx(loop.duty_and_frequency(ideal(delay=3e-9), 0.1))


def test_parameter_file_keeps_the_start_and_the_turn_charges():
    params = with_turn_charges(with_start(ideal(delay=3e-9)), 2e-15, 1e-15)
    loaded = loop.Parameters.from_json(params.to_json())
    assert loaded.upper.late[1] == pytest.approx([2e-15, 2e-15])
    assert loaded.lower.charge[0] == pytest.approx([1e-15, 1e-15])
    assert loop.dout_edges(loaded, 0.05, 6e-6).rises == pytest.approx(loop.dout_edges(params, 0.05, 6e-6).rises)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(loop.ParameterError):
        loop.Parameters.load(str(tmp_path / "none.json"))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c_int"),
    lambda data: data.update(c_int="three"),
    lambda data: data.update(i_up=data["i_up"][:1]),
    lambda data: data["upper"].update(level=[-1.0, -1.0]),
    lambda data: data.update(vin=list(reversed(data["vin"]))),
    lambda data: data.update(c_int=float("nan")),
    lambda data: data.pop("start"),
    lambda data: data["start"].update(time=data["start"]["time"][1:]),
    lambda data: data["start"].update(factor=data["start"]["factor"][:-1]),
    lambda data: data["start"].update(vmid="mid"),
    lambda data: data["lower"].pop("late"),
    lambda data: data["upper"].update(charge=[[0.0, 0.0]]),
    lambda data: data["lower"].update(charge=[[0.0, float("nan")], [0.0, 0.0]]),
    lambda data: data["upper"].update(late=[[1e-12, 0.0], [0.0, 0.0]]),
])
def test_garbled_parameter_file_fails(change):
    data = json.loads(with_start(ideal()).to_json())
    change(data)
    with pytest.raises(loop.ParameterError):
        loop.Parameters.from_json(json.dumps(data))


def test_truncated_parameter_file_fails():
    with pytest.raises(loop.ParameterError):
        loop.Parameters.from_json(ideal().to_json()[:200])


# trip measurement on a made-up ramp

def synthetic_ramps(level, delay, slope=1e6, swing=0.5, transition=20e-9):
    """vc ramps up, then down, between -+0.4 V. vo crosses vmid when vc passes -+level, and OTA1's
    current turns linearly over transition, centred on delay after each crossing."""
    t = np.arange(0, 2.5e-6, 0.5e-9)
    length = 0.8 / slope
    up, down = 0.1e-6, 0.1e-6 + length + 0.3e-6
    vc = np.interp(t, [0, up, up + length, down, down + length], [-0.4, -0.4, 0.4, 0.4, -0.4])
    rise = up + (level + 0.4) / slope
    fall = down + (0.4 + level) / slope
    vo = np.interp(t, [0, rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9], [-swing, -swing, swing, swing, -swing])
    current = slope * C_INT * np.interp(t, [0, rise + delay - transition / 2, rise + delay + transition / 2,
                                            fall + delay - transition / 2, fall + delay + transition / 2],
                                        [1, 1, -1, -1, 1])
    wave = {"time": t, "v(vc)": vc + 1.65, "v(vmid)": np.full_like(t, 1.65), "v(vo)": vo + 1.65,
            "v(vx)": np.where(vo > 0, -0.25, 0.25) + 1.65, "i(vramp)": current}
    return wave, [(0.0, True, slope, up, up + length), (0.0, False, slope, down, down + length)]


@pytest.mark.parametrize("level, delay", [(0.23, 6e-9), (0.21, -2e-9), (0.25, 20e-9)])
def test_trip_level_and_delay_known_answer(level, delay):
    wave, ramps = synthetic_ramps(level, delay)
    upper, lower, static = blocks.trip_tables(wave, ramps, 0.0, C_INT)
    assert upper.level[0] == pytest.approx(level, abs=1e-4)
    assert lower.level[0] == pytest.approx(-level, abs=1e-4)
    assert upper.delay[0] == pytest.approx(delay, abs=0.3e-9)
    assert lower.delay[0] == pytest.approx(delay, abs=0.3e-9)
    assert static["thr_lo"] == pytest.approx(-0.25) and static["thr_hi"] == pytest.approx(0.25)


def test_trip_without_a_crossing_fails():
    wave, ramps = synthetic_ramps(0.23, 5e-9)
    wave["v(vo)"] = np.full_like(wave["time"], 1.15)
    with pytest.raises(blocks.BlockError):
        blocks.trip_tables(wave, ramps, 0.0, C_INT)


def test_start_table_known_answer():
    # en at 0.2 us, vc still for 100 ns, then 1 V/us: 4 uA on 4 pF is factor 1 of a 4 uA DC current
    t = np.arange(0, 2.5e-6, 1e-9)
    vc = np.clip(t - 0.3e-6, 0, None) * 1e6
    wave = {"time": t, "v(vc)": vc, "v(vmid)": np.full_like(t, 1.65),
            "v(en)": np.interp(t, [0, 0.199e-6, 0.201e-6, 1], [0, 0, 1.2, 1.2])}
    start = blocks.start_table(wave, 0.6, 4e-12, 4e-6)
    assert start.vmid == pytest.approx(1.65)
    assert start.time[-1] == pytest.approx((1.65 - blocks.START_MARGIN) * 1e-6 + 0.1e-6, abs=11e-9)
    assert start.factor[:10] == pytest.approx(np.zeros(10), abs=1e-6)
    assert start.factor[11:] == pytest.approx(np.ones(len(start.factor) - 11), abs=1e-6)
    wave["v(vc)"] = vc * 2
    assert blocks.start_table(wave, 0.6, 2e-12, 4e-6).factor[-1] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("change", ["vmid_moves", "unsettled", "no_enable"])
def test_start_table_refuses_a_bad_run(change):
    t = np.arange(0, 2.5e-6, 1e-9)
    wave = {"time": t, "v(vc)": np.clip(t - 0.3e-6, 0, None) * 1e6, "v(vmid)": np.full_like(t, 1.65),
            "v(en)": np.interp(t, [0, 0.199e-6, 0.201e-6, 1], [0, 0, 1.2, 1.2])}
    if change == "vmid_moves":
        wave["v(vmid)"] = 1.65 + 0.02 * t / t[-1]
    elif change == "unsettled":
        wave["v(vc)"] = np.clip(t - 0.3e-6, 0, None) * 0.9e6
    else:
        wave["v(en)"] = np.zeros_like(t)
    with pytest.raises(blocks.BlockError):
        blocks.start_table(wave, 0.6, 4e-12, 4e-6)


def free_turn_wave(rising, coming, going, level, delay, late, turn):
    """vc of one free turn from 300 mV ahead of the trip: the trip late by late/s_in, the turn
    turn/s_in after the loop delay, then back at s_out. vo crosses vmid at the trip."""
    sign = 1 if rising else -1
    t = np.arange(0, 1.2e-6, 0.5e-9)
    t_x = 0.2e-6
    trip_level = level + sign * late
    t_turn = t_x + delay + turn / coming
    peak = trip_level + sign * coming * (t_turn - t_x)
    vc = np.where(t < t_turn, trip_level + sign * coming * (t - t_x), peak - sign * going * (t - t_turn))
    vo = sign * np.interp(t, [0, t_x - 1e-9, t_x + 1e-9, 1], [-0.5, -0.5, 0.5, 0.5])
    return t, vc, vo, (0.0, t_x, 1.1e-6)


@pytest.mark.parametrize("rising, coming, going, late, turn", [
    (True, 1e6, 1e6, 2e-3, 1e-3),
    (True, 1.5e6, 0.5e6, 1e-3, 2e-3),
    (False, 0.5e6, 1.5e6, 3e-3, -0.5e-3),
    (False, 1e6, 1e6, 0.0, 0.0),
])
def test_free_turn_known_answer(rising, coming, going, late, turn):
    level = 0.24 if rising else -0.24
    t, vc, vo, window = free_turn_wave(rising, coming, going, level, 3e-9, late, turn)
    found = blocks.free_turn(t, vc, vo, window, rising, (coming, coming, going), level, 3e-9)
    assert found == pytest.approx((late, turn), abs=2e-6)


def test_turn_schedule_frees_every_turn_ahead_of_its_trip():
    class Corner:
        vdd = 3.3
    params = ideal(delay=3e-9)
    slopes = [(vin, (I_B + G_A * vin) / C_INT, (I_B - G_A * vin) / C_INT) for vin in blocks.TRIP_INPUTS]
    time, level, switch, drive, turns = blocks.turn_schedule(Corner, slopes, params.upper, params.lower, params.dither)
    assert np.all(np.diff(time) > 0) and np.all(np.diff([s[0] for s in switch]) > 0)
    assert [turn[1] for turn in turns] == [True, False] * 6
    for vin, rising, begin, trip, end in turns:
        up, down = dict((s[0], s[1:]) for s in slopes)[vin]
        slope, back = (up, down) if rising else (down, up)
        # freed 150 mV ahead at least, and free until vc is 100 mV back
        assert trip - begin >= 0.15 / slope - 1e-12
        assert end > trip + 3e-9 + (0.1 + slope * 3e-9) / back
        # the source lets vc go over the whole window
        assert np.interp(trip, [s[0] for s in switch], [s[1] for s in switch]) == 0
    # at zero input the four turns are one free stretch
    assert len({turn[2] for turn in turns if turn[0] == 0.0}) == 1


def test_free_turn_without_its_crossing_fails():
    t, vc, vo, window = free_turn_wave(True, 1e6, 1e6, 0.24, 3e-9, 1e-3, 1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.free_turn(t, vc, -vo, window, True, (1e6, 1e6, 1e6), 0.24, 3e-9)
    with pytest.raises(blocks.BlockError):
        blocks.free_turn(t, vc, vo, (0.19e-6, 0.2e-6, 1.1e-6), True, (1e6, 1e6, 1e6), 0.24, 3e-9)


def test_band_noise_of_a_flat_density():
    frequency = np.logspace(1, 6, 101)
    density = np.full_like(frequency, 100e-9)
    assert blocks.band_noise(frequency, density, 10, 1e4) == pytest.approx(100e-9 * math.sqrt(1e4 - 10), rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.band_noise(frequency, density, 2e6, 3e6)


# spectrum

def test_sndr_of_a_tone_with_a_harmonic():
    rate, n, tone = 256e3, 16384, 1e3
    t = np.arange(n) / rate
    clean = np.sin(2 * np.pi * tone * t)
    assert spectrum.sndr_of(clean + 0.01 * np.sin(2 * np.pi * 2 * tone * t), rate, tone) == pytest.approx(40, abs=0.1)
    assert spectrum.sndr_of(clean + 0.001 * np.sin(2 * np.pi * 1.5 * tone * t), rate, tone) == pytest.approx(60, abs=0.1)


def test_sndr_of_white_noise():
    rate, n, tone = 256e3, 16384, 1e3
    rng = np.random.default_rng(3)
    t = np.arange(n) / rate
    noise = rng.normal(0, 1e-3, n)
    # noise in 2 kHz of a 128 kHz Nyquist band
    expected = 10 * math.log10(0.5 / (1e-6 * 2e3 / (rate / 2)))
    assert spectrum.sndr_of(np.sin(2 * np.pi * tone * t) + noise, rate, tone) == pytest.approx(expected, abs=1.0)


def test_tone_off_a_bin_fails():
    rate, n = 256e3, 16384
    with pytest.raises(ValueError):
        spectrum.sndr_of(np.sin(2 * np.pi * 1003.0 * np.arange(n) / rate), rate, 1003.0)


def test_model_sndr_passes_the_timer_count():
    assert 40 < spectrum.sndr(ideal(delay=3e-9)) < 70


# opened top level and the bench outside signoff

def test_opened_top_level_drops_instances():
    text = netlist.opened("sdm_open", ["XCint", "Xphase"])
    assert text.startswith(".subckt sdm_open ") and "XCint" not in text and "Xphase" not in text
    assert "XR1 " in text
    with pytest.raises(netlist.NetlistError):
        netlist.opened("sdm_open", ["Xnothing"])


def test_bench_outside_signoff_fails():
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not set" in result.stderr


# procedure helpers

def test_true_offset_of_a_shifted_part():
    from model import procedure
    shifted = procedure.perturbed(ideal(), 3e-3, 1.0, 1.0)
    assert procedure.true_offset(shifted) * 1e3 == pytest.approx(3.0, abs=1e-6)
    assert procedure.true_offset(procedure.perturbed(ideal(), -2e-3, 1.0, 1.0)) * 1e3 == pytest.approx(-2.0, abs=1e-6)


def test_perturbed_slope_and_speed():
    from model import procedure
    base_duty, base_freq = loop.duty_and_frequency(ideal(), 0.1)
    duty, freq = loop.duty_and_frequency(procedure.perturbed(ideal(), 0.0, 2.0, 1.0), 0.1)
    assert duty - 0.5 == pytest.approx(2 * (base_duty - 0.5), rel=1e-9)
    _, fast = loop.duty_and_frequency(procedure.perturbed(ideal(), 0.0, 1.0, 1.1), 0.0)
    assert fast == pytest.approx(1.1 * loop.duty_and_frequency(ideal(), 0.0)[1], rel=1e-9)


def test_tester_count_reads_the_duty():
    from model import procedure
    rng = np.random.default_rng(5)
    duty, freq = procedure.count(ideal(), 0.1, rng, pairs=32)
    expected_duty, expected_freq = loop.duty_and_frequency(ideal(), 0.1)
    assert duty == pytest.approx(expected_duty, abs=2 / (64 * 64))
    assert freq == pytest.approx(expected_freq, rel=1e-3)


def test_trip_levels_are_taken_back_to_the_reset_code():
    wave, ramps = synthetic_ramps(0.23, 6e-9)
    upper, lower, static = blocks.trip_tables(wave, ramps, 0.0, C_INT, np.array([1.0, 1.1]))
    # rise 1 meets the reset code; the fall after it meets code 1, whose factor is 1.1
    assert upper.level[0] == pytest.approx(0.23, abs=1e-4)
    assert lower.level[0] == pytest.approx(-0.23 / 1.1, abs=1e-4)
    assert static["thr_lo"] == pytest.approx(-0.25 / 1.1)


def test_ramp_efficiency_known_answer():
    wave, ramps = synthetic_ramps(0.23, 6e-9)
    plain, _, _ = blocks.trip_tables(wave, ramps, 0.0, C_INT)
    assert plain.efficiency[0] == pytest.approx(1.0, abs=1e-3)
    wave["i(vramp)"] = wave["i(vramp)"] * 0.97
    weak, lower, _ = blocks.trip_tables(wave, ramps, 0.0, C_INT)
    assert weak.efficiency[0] == pytest.approx(0.97, abs=1e-3)
    assert lower.efficiency[0] == pytest.approx(0.97, abs=1e-3)


def test_weak_ramp_current_lengthens_the_period():
    params = ideal()
    _, base = loop.duty_and_frequency(params, 0.0)
    params.upper.efficiency = np.full(2, 0.98)
    params.lower.efficiency = np.full(2, 0.98)
    _, weak = loop.duty_and_frequency(params, 0.0)
    assert weak == pytest.approx(base * 0.98, rel=1e-9)


def test_pair_count_bends_the_transfer_under_an_offset_alternation():
    inputs = [-0.2 + 0.05 * k for k in range(9)]
    slope = 14e-6 / (2 * 4e-6)
    pooled, separate = loop.transfer_with_alternation(slope, 0.1, inputs)
    x = 14e-6 * 0.15 / 4e-6
    # e^2 x / (1 - x^2) on the pair count, none on the odd and even counts
    assert pooled[7] - separate[7] == pytest.approx(0.01 * x / (1 - x * x), rel=0.05)
    assert separate[7] == pytest.approx(0.5 + x / 2, abs=1e-9)
    assert pooled[1] - separate[1] == pytest.approx(-(0.01 * x / (1 - x * x)), rel=0.05)


def test_odd_even_counts_bend_the_transfer_under_a_gain_alternation():
    inputs = [-0.2 + 0.05 * k for k in range(9)]
    slope = 14e-6 / (2 * 4e-6)
    pooled, separate = loop.transfer_with_alternation(slope, 0.1, inputs, form="gain")
    x = 14e-6 * 0.15 / 4e-6
    up, down = (1 + x) * np.array([1.1, 0.9]), (1 - x) * np.array([0.9, 1.1])
    assert pooled[7] == pytest.approx(0.5 + x / 2, abs=1e-9)
    assert separate[7] == pytest.approx(np.mean(up / (up + down)), abs=1e-9)


def test_unknown_alternation_form_fails():
    with pytest.raises(loop.ParameterError):
        loop.transfer_with_alternation(1.75, 0.05, [0.0], form="square")


# dither's sequence from R1's levels

def register_codes(state, pairs, taps=(5, 9)):
    """Codes of a shift register with stages 1 to 9 (stage 1 newest) fed by the XOR of two taps."""
    stages, codes = list(state), []
    for _ in range(pairs):
        codes.append(sum(bit << k for k, bit in enumerate(stages[:5])))
        stages = [stages[taps[0] - 1] ^ stages[taps[1] - 1]] + stages[:8]
    return np.array(codes)


def r1_levels():
    return 25.9e3 + 1 / (1 / 4.5e3 + np.arange(32) / 31 / 9e3)


def test_dither_cycle_from_72_pairs():
    seen = register_codes([1, 0, 1, 0, 0, 0, 1, 1, 1], 72)
    codes, levels = blocks.dither_codes(r1_levels()[seen])
    assert list(codes) == list(seen)
    assert levels == pytest.approx(r1_levels())
    stream = blocks.code_bits(codes)
    taps = blocks.recurrence(stream)
    assert list(taps) == [0, 0, 0, 0, 1, 0, 0, 0, 1]
    cycle = blocks.cycle_codes(stream[:len(taps)], taps)
    assert len(cycle) == 511
    assert list(cycle) == list(register_codes([1, 0, 1, 0, 0, 0, 1, 1, 1], 511))


def test_dither_with_a_level_missing_fails():
    seen = register_codes([1, 0, 1, 0, 0, 0, 1, 1, 1], 72)
    values = r1_levels()[seen]
    values[seen == 7] = r1_levels()[8]
    with pytest.raises(blocks.BlockError):
        blocks.dither_codes(values)


def test_dither_that_does_not_shift_fails():
    codes = register_codes([1, 0, 1, 0, 0, 0, 1, 1, 1], 72)
    codes[10], codes[11] = codes[11], codes[10]
    with pytest.raises(blocks.BlockError):
        blocks.code_bits(codes)


def test_locked_register_gives_a_short_recurrence():
    # both XOR inputs from stage 9: zeros shift in and the register ends at zero
    codes = register_codes([1, 0, 1, 0, 0, 0, 1, 1, 1], 72, taps=(9, 9))
    stream = blocks.code_bits(codes)
    taps = blocks.recurrence(stream)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_codes(stream[:len(taps)], taps)


def test_dither_code_zero_keeps_the_fixed_resistor(tmp_path):
    netlist_file = tmp_path / "dither.sp"
    netlist_file.write_text(".subckt sdm_dither ph phb en_a en_ab top bottom avdd vss\n"
                            "xrb top bottom vss rppd w=0.5u l=8.59u b=0 $ 4.5 kOhm\n"
                            "xr0 top n0 vss rppd w=0.5u l=549.2u b=0\n.ends\n")
    line = blocks.dither_code_zero(str(netlist_file))
    # the subcircuit's top and bottom become the top level's r1m and vmid
    assert line.split() == ["Xdither_code0", "r1m", "vmid", "vss", "rppd", "w=0.5u", "l=8.59u", "b=0"]


def test_dither_without_a_fixed_resistor_fails(tmp_path):
    netlist_file = tmp_path / "dither.sp"
    netlist_file.write_text(".subckt sdm_dither ph phb en_a en_ab top bottom avdd vss\n"
                            "xr0 top n0 vss rppd w=0.5u l=549.2u b=0\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.dither_code_zero(str(netlist_file))
