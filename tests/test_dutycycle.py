import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dutycycle as dc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(duty, period, count, start=0.1e-6, high=1.2, rise=2e-9, step=1e-9):
    """A trapezoidal square wave with known duty and period, sampled on a fixed step."""
    time = np.arange(0, start + period * (count + 0.5), step)
    phase = np.mod(time - start, period)
    value = np.where(phase < duty * period, high, 0.0)
    value[time < start] = 0.0
    kernel = np.ones(int(rise / step)) / int(rise / step)
    return time, np.convolve(value, kernel, mode="same")


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


# known answers

def test_duty_and_period_of_known_square():
    time, value = square(0.3, 1e-6, 8)
    periods = dc.whole_periods(time, value, 0.6, 0, time[-1])
    assert periods.count == 8
    assert periods.duty == pytest.approx(0.3, abs=2e-4)
    assert periods.period == pytest.approx(1e-6, rel=1e-4)


def test_factor_of_two_is_seen():
    time, value = square(0.3, 0.5e-6, 8)
    periods = dc.whole_periods(time, value, 0.6, 0, time[-1], count=8)
    assert periods.frequency == pytest.approx(2e6, rel=1e-3)
    assert abs(periods.duty - 0.6) > 0.2


def test_swapped_edges_give_the_complement():
    time, value = square(0.3, 1e-6, 8)
    inverted = 1.2 - value
    assert dc.whole_periods(time, inverted, 0.6, 0, time[-1]).duty == pytest.approx(0.7, abs=2e-4)


def test_file_case_reads_back():
    wave = dc.read_waveform(CASES / "square_d25_four_periods.txt")
    periods = dc.whole_periods(wave["time"], wave["v(dout)"], 0.6, 0, 5e-6)
    assert periods.count == 4
    assert periods.duty == pytest.approx(0.25, abs=1e-3)
    assert periods.period == pytest.approx(1e-6, rel=1e-3)


def test_even_count_only():
    time, value = square(0.5, 1e-6, 5)
    periods = dc.whole_periods(time, value, 0.6, 0, time[-1])
    assert periods.count == 4
    with pytest.raises(ValueError):
        dc.whole_periods(time, value, 0.6, 0, time[-1], count=3)


def test_too_few_periods_fails():
    time, value = square(0.5, 1e-6, 1)
    with pytest.raises(dc.WaveformError):
        dc.whole_periods(time, value, 0.6, 0, time[-1])


def test_stopped_output_fails():
    time = np.linspace(0, 5e-6, 100)
    with pytest.raises(dc.WaveformError):
        dc.whole_periods(time, np.zeros_like(time), 0.6, 0, time[-1])


# worst-case pickers, unequal values in both orders

def test_worst_deviation_both_orders():
    assert dc.worst_deviation([0.1, -0.3], [0, 0]) == (pytest.approx(0.3), 1)
    assert dc.worst_deviation([-0.3, 0.1], [0, 0]) == (pytest.approx(0.3), 0)


def test_endpoint_inl_known_bow_and_order():
    inputs = np.linspace(-0.2, 0.2, 9)
    duties = 0.5 + 0.875 * inputs
    duties[3] += 0.007
    duties[6] -= 0.0035
    inl, span = dc.endpoint_inl(inputs, duties)
    assert span == pytest.approx(0.35)
    assert inl == pytest.approx(0.02)
    reverse = dc.endpoint_inl(inputs[::-1], duties[::-1])
    assert reverse == (pytest.approx(0.02), pytest.approx(0.35))


def test_endpoint_inl_refuses_inverted_sign():
    inputs = np.linspace(-0.2, 0.2, 9)
    with pytest.raises(ValueError):
        dc.endpoint_inl(inputs, 0.5 - 0.875 * inputs)


def test_fitted_track_error_known():
    inputs = np.linspace(-0.15, 0.15, 11)
    duties = 0.5 + 0.875 * inputs
    duties[2] += 0.01
    error, slope, _ = dc.fitted_track_error(inputs, duties)
    assert slope == pytest.approx(0.875, rel=0.02)
    assert 0.008 < error < 0.0101
    assert dc.fitted_track_error(inputs[::-1], duties[::-1])[0] == pytest.approx(error)


def test_settling_time_of_exponential():
    time = np.linspace(0, 10e-6, 100001)
    value = np.where(time < 1e-6, 0.0, 1.0 - np.exp(-(time - 1e-6) / 0.5e-6))
    assert dc.settling_time(time, value, 1e-6, 0.01) == pytest.approx(0.5e-6 * np.log(100), rel=0.01)
    assert dc.settling_time(time, 2 * value, 1e-6, 0.02) == pytest.approx(0.5e-6 * np.log(100), rel=0.01)
    with pytest.raises(dc.WaveformError):
        dc.settling_time(time[:2000], value[:2000], 1e-6, 0.01)


def test_mean_over_known_average():
    time, value = square(0.25, 1e-6, 4, rise=1e-9)
    assert dc.mean_over(time, value, 0.1e-6, 4.1e-6) == pytest.approx(0.3, rel=0.01)


def test_peak_deviation_known_spikes_both_signs():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 1.65)
    value[3000] += 0.030
    value[7000] -= 0.045
    assert dc.peak_deviation(time, value, 1e-6, 9e-6) == pytest.approx(0.045, abs=1e-4)
    assert dc.peak_deviation(time, 3.3 - value, 1e-6, 9e-6) == pytest.approx(0.045, abs=1e-4)
    assert dc.peak_deviation(time, 2 * value, 1e-6, 9e-6) == pytest.approx(0.090, abs=2e-4)


def test_peak_deviation_outside_window_is_ignored():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 2e-6, 1.0, 0.0) + 0.01 * np.sin(2e6 * np.pi * time)
    assert dc.peak_deviation(time, value, 3e-6, 9e-6) == pytest.approx(0.01, rel=1e-3)


def test_peak_deviation_empty_window_fails():
    time = np.linspace(0, 1e-6, 3)
    with pytest.raises((dc.WaveformError, ValueError)):
        dc.peak_deviation(time, time, 0.6e-6, 0.6e-6)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(dc.WaveformError):
        dc.read_waveform(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(dc.WaveformError):
        dc.read_waveform(CASES / "garbled_waveform.txt")
    with pytest.raises(dc.WaveformError):
        dc.read_waveform(CASES / "not_a_number.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(dc.WaveformError):
        dc.read_waveform(path)


def test_round_trip(tmp_path):
    time, value = square(0.4, 1e-6, 4)
    write(tmp_path / "w.txt", {"time": time, "v(dout)": value})
    wave = dc.read_waveform(tmp_path / "w.txt")
    assert dc.whole_periods(wave["time"], wave["v(dout)"], 0.6, 0, time[-1]).duty == pytest.approx(0.4, abs=2e-4)


def test_figure_refuses_nan(capsys):
    dc.figure("freq_mhz", 1.0)
    assert capsys.readouterr().out == "freq_mhz = 1\n"
    with pytest.raises(dc.WaveformError):
        dc.figure("freq_mhz", float("nan"))


# figures from an ngspice log

def test_log_figures_and_worst_reading():
    names = ("thr_lo_err_mv", "thr_hi_err_mv", "swing_hi_err_mv", "swing_lo_err_mv")
    found = dc.log_figures(CASES / "muxread_run.log", names)
    assert found["swing_hi_err_mv"] == pytest.approx(-7.06)
    values = [found[name] for name in names]
    assert dc.worst_deviation(values, [0] * 4) == (pytest.approx(7.06), 2)
    assert dc.worst_deviation(values[::-1], [0] * 4) == (pytest.approx(7.06), 1)


def test_log_figures_missing_name_fails():
    with pytest.raises(dc.WaveformError):
        dc.log_figures(CASES / "muxread_missing.log", ("thr_lo_err_mv", "swing_hi_err_mv"))
    with pytest.raises(dc.WaveformError):
        dc.log_figures(CASES / "absent.log", ("thr_lo_err_mv",))


# loop delay

def relaxation(delay_up, delay_down, slope=0.5e6, threshold=0.25, periods=4, step=0.5e-9):
    """vc ramps between vmid -+ threshold and overshoots for a known delay after each crossing."""
    time, vc, vx = [0.0], [0.0], [threshold]
    value, rising, target = 0.0, True, threshold
    t = 0.0
    while t < periods * 2.5e-6:
        t += step
        value += (slope if rising else -slope) * step
        time.append(t)
        vc.append(value)
        vx.append(target)
        if rising and value >= target:
            t_turn, rising_after = t + delay_up, False
        elif not rising and value <= target:
            t_turn, rising_after = t + delay_down, True
        else:
            continue
        while t < t_turn:
            t += step
            value += (slope if rising else -slope) * step
            time.append(t)
            vc.append(value)
            vx.append(-target)
        rising, target = rising_after, (threshold if rising_after else -threshold)
        vx[-1] = target
    return np.array(time), np.array(vc), np.array(vx)


def test_turn_delays_known_and_unequal_edges():
    time, vc, vx = relaxation(10e-9, 30e-9)
    delays = dc.turn_delays(time, vc, vx, 0.5e-6, time[-1])
    assert max(delays) == pytest.approx(30e-9, abs=1.5e-9)
    assert min(delays) == pytest.approx(10e-9, abs=1.5e-9)
    time, vc, vx = relaxation(30e-9, 10e-9)
    delays = dc.turn_delays(time, vc, vx, 0.5e-6, time[-1])
    assert max(delays) == pytest.approx(30e-9, abs=1.5e-9)
    assert min(delays) == pytest.approx(10e-9, abs=1.5e-9)


def test_turn_delays_without_crossings_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(dc.WaveformError):
        dc.turn_delays(time, np.zeros_like(time), np.ones_like(time), 0, 1e-6)


# deck schedule

import post  # noqa: E402


def test_spice_numbers():
    assert post.spice_number("4u") == pytest.approx(4e-6)
    assert post.spice_number("1meg") == pytest.approx(1e6)
    assert post.spice_number("10n") == pytest.approx(1e-8)
    assert post.spice_number("-0.08") == pytest.approx(-0.08)
    with pytest.raises(dc.WaveformError):
        post.spice_number("{vdd/2}")


def test_schedule_reads_deck_params(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param t_en=0.2u t_start=4u vd={x}\n.param dvdd=1.2\n")
    values = post.schedule(str(tmp_path))
    assert values == {"t_en": pytest.approx(0.2e-6), "t_start": pytest.approx(4e-6), "dvdd": pytest.approx(1.2)}
    with pytest.raises(dc.WaveformError):
        post.need(values, "t_stop")
    with pytest.raises(dc.WaveformError):
        post.schedule(str(tmp_path / "absent"))


def test_alternation_known_answer_both_orders():
    periods = dc.Periods([0, 1, 2, 3], [0.52, 0.48, 0.52, 0.48], [1.0, 1.0, 1.0, 1.0])
    assert dc.alternation(periods) == pytest.approx(0.04)
    swapped = dc.Periods([0, 1, 2, 3], [0.48, 0.52, 0.48, 0.52], [1.0, 1.0, 1.0, 1.0])
    assert dc.alternation(swapped) == pytest.approx(0.04)


def test_alternation_needs_whole_pairs():
    with pytest.raises(dc.WaveformError):
        dc.alternation(dc.Periods([0, 1, 2], [0.5, 0.5, 0.5], [1.0, 1.0, 1.0]))


def test_hysteresis_known_answer():
    # two periods of 1 us, high for the first 0.4 us; vx at -0.25 V while high, +0.25 V while low,
    # and 10 mV more each way in the second period
    time = np.linspace(0, 2e-6, 2001)
    first = time < 1e-6
    high = (time % 1e-6) < 0.4e-6
    vx = np.where(high, -0.25, 0.25) + np.where(first, 0.0, np.where(high, -0.01, 0.01))
    periods = dc.Periods([0.0, 1e-6], [0.4e-6, 0.4e-6], [1e-6, 1e-6])
    gap = dc.hysteresis(periods, time, vx)
    assert gap == pytest.approx([0.5, 0.52], abs=1e-9)


def test_hysteresis_of_no_period_fails():
    with pytest.raises(dc.WaveformError):
        dc.hysteresis(dc.Periods([], [], []), np.array([0.0, 1.0]), np.zeros(2))


def ramps(rises, highs, lengths, up, down, start_level, step=0.0, sample=1e-9):
    """vc of a loop with straight ramps: down at `down` V/s while high, up at `up` V/s while low.

    step is added to vc at the last rise, as a threshold step does."""
    time = np.arange(rises[0], rises[-1] + lengths[-1] + 10e-9, sample)
    vc = np.full_like(time, start_level)
    level = start_level
    for rise, high, length in zip(rises, highs, lengths):
        inside = (time >= rise) & (time < rise + length)
        t = time[inside] - rise
        vc[inside] = level + np.where(t < high, -down * t, -down * high + up * (t - high))
        level = level - down * high + up * (length - high)
    vc[time >= rises[-1] + lengths[-1]] = level + step
    return time, vc


def test_steady_duty_known_answer():
    # 1 us periods high for 0.3 us: up 0.6 V/us charges what down 1.4 V/us takes, duty 0.3
    rises = [0.0, 1e-6, 2e-6, 3e-6]
    periods = dc.Periods(rises, [0.3e-6] * 4, [1e-6] * 4)
    time, vc = ramps(rises, [0.3e-6] * 4, [1e-6] * 4, 0.6e6, 1.4e6, 0.2)
    assert dc.steady_duty(periods, time, vc) == pytest.approx(0.3, abs=1e-4)


def test_steady_duty_takes_out_a_threshold_step():
    # the last high part 20 ns longer with vc ending 28 mV lower, as a lower threshold step does
    rises = [0.0, 1e-6, 2e-6, 3e-6]
    highs = [0.3e-6, 0.3e-6, 0.3e-6, 0.32e-6]
    lengths = [1e-6, 1e-6, 1e-6, 1e-6]
    periods = dc.Periods(rises, highs, lengths)
    time, vc = ramps(rises, highs, lengths, 0.6e6, 1.4e6, 0.2)
    assert periods.duty == pytest.approx(0.305)
    assert dc.steady_duty(periods, time, vc) == pytest.approx(0.3, abs=2e-4)


def test_steady_duty_refuses_inverted_ramps():
    rises = [0.0, 1e-6]
    periods = dc.Periods(rises, [0.3e-6] * 2, [1e-6] * 2)
    time, vc = ramps(rises, [0.3e-6] * 2, [1e-6] * 2, 0.6e6, 1.4e6, 0.2)
    with pytest.raises(dc.WaveformError):
        dc.steady_duty(periods, time, -vc)
