import math

import numpy as np
import pytest

from pewtank import measure
from pewtank.measure import MeasureError

F0 = 2.4e9
PERIOD = 1 / F0


def pulse_train(duty, periods=6, delay=0.1, edge=20e-12, high=1.8, step=1e-12):
    """Trapezoid pulses: rise starts at delay * T, fall starts duty * T later."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    rise = delay * PERIOD
    fall = rise + duty * PERIOD
    up = np.clip((phase - rise + edge / 2) / edge, 0, 1)
    down = np.clip((fall + edge / 2 - phase) / edge, 0, 1)
    return time, high * np.minimum(up, down)


# DUTY

@pytest.mark.parametrize("duty", [0.2, 0.4, 0.45])
def test_duty_of_known_pulse(duty):
    time, value = pulse_train(duty)
    measured = measure.duty_per_period(time, value, 0.9, PERIOD, PERIOD, 4)
    assert measured == pytest.approx([duty] * 4, abs=1e-3)


def test_duty_is_not_its_complement():
    time, value = pulse_train(0.3)
    measured = measure.duty_per_period(time, value, 0.9, PERIOD, PERIOD, 3)
    assert all(abs(d - 0.3) < 1e-3 for d in measured)
    assert all(abs(d - 0.7) > 0.3 for d in measured)


def test_runt_pulse_counts_as_zero():
    time, value = pulse_train(0.02, edge=30e-12, high=1.8)
    runt = np.minimum(value, 0.6)
    measured = measure.duty_per_period(time, runt, 0.9, PERIOD, PERIOD, 3)
    assert measured == [0.0, 0.0, 0.0]
    assert not measure.pulses_in_every_period(measured)


def test_duty_window_outside_run_fails():
    time, value = pulse_train(0.4, periods=3)
    with pytest.raises(MeasureError, match="outside"):
        measure.duty_per_period(time, value, 0.9, PERIOD, PERIOD, 5)


# DUTY SWEEP FIGURES

def test_summary_skips_codes_without_pulses_for_the_minimum():
    codes = [[0.0, 0.0, 0.0]] * 9 + [[0.34] * 3] + [[0.34 + 0.02 * k] * 3 for k in range(1, 7)]
    summary = measure.duty_summary(codes)
    assert summary["duty_min"] == pytest.approx(0.34)
    assert summary["duty_max"] == pytest.approx(0.46)
    assert summary["step_max_in_range"] == pytest.approx(0.34)


def test_summary_partly_swallowed_code_is_not_a_minimum():
    codes = [[0.0, 0.2, 0.2], [0.31] * 3, [0.35] * 3]
    assert measure.duty_summary(codes)["duty_min"] == pytest.approx(0.31)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_in_both_orders(order):
    means = [0.20, 0.25, 0.31, 0.36, 0.40, 0.46][::order]
    summary = measure.duty_summary([[m] * 3 for m in means])
    assert summary["duty_min"] == pytest.approx(0.20)
    assert summary["duty_max"] == pytest.approx(0.46)
    if order == 1:
        assert summary["step_min"] == pytest.approx(0.04)
        assert summary["step_max_in_range"] == pytest.approx(0.06)
    else:
        assert summary["step_min"] == pytest.approx(-0.06)


def test_summary_finds_one_backward_step():
    means = [0.20, 0.25, 0.31, 0.30, 0.40, 0.46]
    summary = measure.duty_summary([[m] * 3 for m in means])
    assert summary["step_min"] == pytest.approx(-0.01)


def test_summary_without_any_pulse_fails():
    with pytest.raises(MeasureError, match="no code pulses"):
        measure.duty_summary([[0.0] * 3] * 16)


# HARMONICS AND POWER

def sine_run(amplitude=2.6, second=0.0, offset=0.0, phase=0.3, periods=8, step=0.5e-12):
    time = np.arange(0, periods * PERIOD + step, step)
    value = offset + amplitude * np.sin(2 * math.pi * F0 * time + phase)
    value += second * np.sin(4 * math.pi * F0 * time + 1.0)
    return time, value


def test_fundamental_power_into_50_ohm():
    time, value = sine_run(amplitude=2.629, second=0.2, offset=1.8)
    power = measure.harmonic_power(time, value, F0, 1, 2 * PERIOD, 4, 50)
    assert power == pytest.approx(2.629**2 / 100, rel=1e-4)
    assert measure.dbm(power) == pytest.approx(18.40, abs=0.01)


def test_second_harmonic_power():
    time, value = sine_run(amplitude=2.0, second=0.1)
    second = measure.harmonic_power(time, value, F0, 2, PERIOD, 5, 50)
    assert second == pytest.approx(0.1**2 / 100, rel=1e-3)


def test_harmonic_needs_whole_periods():
    time, value = sine_run()
    with pytest.raises(MeasureError, match="whole number"):
        measure.harmonic(time, value, F0, 1, PERIOD, 2.5)


def test_supply_power_sign():
    time = np.linspace(0, 4 * PERIOD, 4001)
    current = 0.04 + 0.05 * np.sin(2 * math.pi * F0 * time)
    voltage = np.full_like(time, 1.8)
    assert measure.supply_power(time, voltage, current, 0, 4 * PERIOD) == pytest.approx(0.072, rel=1e-4)
    assert measure.supply_power(time, voltage, -current, 0, 4 * PERIOD) == pytest.approx(-0.072, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_in_both_orders(order):
    time = np.linspace(0, 1e-9, 11)
    value = np.array([0, 1, 4.2, 3, 2, 4.6, 1, 0, 0, 0, 0.0])[::order]
    assert measure.peak(time, value) == pytest.approx(4.6)
    assert measure.peak(time, value, 0.55e-9, 1e-9) == pytest.approx(4.2 if order == -1 else 2.8)


def test_dbm_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.dbm(0.0)


# WAVEFORM FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(rfout) i(vdd)\n 0 0.0 1e-3\n 1e-12 0.5 2e-3\n 2e-12 0.7 3e-3\n")
    data = measure.read_wrdata(path, ["v(rfout)", "i(vdd)"])
    assert list(data["v(rfout)"]) == [0.0, 0.5, 0.7]
    assert list(data["i(vdd)"]) == [1e-3, 2e-3, 3e-3]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.txt", ["v(g)"])


def test_read_wrdata_missing_vector(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(g)\n0 0\n1e-12 1\n2e-12 1\n")
    with pytest.raises(MeasureError, match="lacks"):
        measure.read_wrdata(path, ["v(sw)"])


@pytest.mark.parametrize("line", ["1e-12 0.5 oops", "1e-12 0.5", "1e-12 nan 2e-3", "0 0.5 2e-3"])
def test_read_wrdata_garbled(tmp_path, line):
    path = tmp_path / "run.txt"
    path.write_text(f"time v(a) i(b)\n0 0 0\n{line}\n3e-12 1 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)", "i(b)"])


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="too few"):
        measure.read_wrdata(path, ["v(a)"])


# EDGES

def clock(stop_at=None, held=None, hold=10e-9, periods=60, edge=30e-12, high=1.8, step=2e-12):
    """Bench clock with 30 ps edges; held 'high' or 'low' from period stop_at for hold."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((PERIOD / 2 + edge - phase) / edge, 0, 1)
    value = high * np.minimum(up, down)
    if stop_at is not None:
        begin = stop_at * PERIOD
        inside = (time >= begin) & (time < begin + hold)
        if held == "high":
            value[inside] = high * np.clip((time[inside] - begin) / edge, 0, 1)
            after = (time >= begin + hold) & (time < begin + hold + PERIOD)
            value[after] = high * np.clip(1 - (time[after] - begin - hold) / edge, 0, 1)
        else:
            inside = (time >= begin - PERIOD / 2 + edge) & (time < begin + hold)
            value[inside] = 0.0
    return time, value


def test_crossings_of_known_edges():
    time, value = clock(periods=3)
    rising, falling = measure.crossings(time, value, 0.9)
    assert rising == pytest.approx([15e-12, PERIOD + 15e-12, 2 * PERIOD + 15e-12], abs=0.5e-12)
    assert falling == pytest.approx([k * PERIOD + PERIOD / 2 + 15e-12 for k in range(3)], abs=0.5e-12)


def test_crossings_of_garbled_input_fail():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.crossings([0, 2e-12, 1e-12], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError, match="equal columns"):
        measure.crossings([0, 1e-12, 2e-12], [0, 1], 0.5)
    with pytest.raises(MeasureError, match="not finite"):
        measure.crossings([0, 1e-12, 2e-12], [0, np.nan, 1], 0.5)


def test_longest_high_finds_one_long_pulse():
    time, value = pulse_train(0.4, periods=8, delay=0.1)
    stretched = (time > 3 * PERIOD) & (time < 3 * PERIOD + 0.7e-9)
    value = np.where(stretched, 1.8, value)
    longest = measure.longest_high(time, value, 0.9)
    assert longest == pytest.approx(0.7e-9, abs=2e-12)
    assert measure.longest_high(*pulse_train(0.4, periods=8), 0.9) == pytest.approx(0.4 * PERIOD, abs=2e-12)


def test_longest_high_is_not_the_low_time():
    time, value = pulse_train(0.2, periods=6)
    assert measure.longest_high(time, value, 0.9) == pytest.approx(0.2 * PERIOD, abs=2e-12)


def test_longest_high_until_the_end_and_never():
    time = np.linspace(0, 10e-9, 1001)
    assert measure.longest_high(time, np.where(time > 6e-9, 1.8, 0.0), 0.9) == pytest.approx(4e-9, abs=2e-11)
    assert measure.longest_high(time, np.zeros_like(time), 0.9) == 0.0


def test_longest_high_in_a_window():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 2e-9) & (time < 7e-9), 1.8, 0.0)
    assert measure.longest_high(time, value, 0.9, 5e-9, 10e-9) == pytest.approx(2e-9, abs=2e-11)


@pytest.mark.parametrize("ramp", [20e-9, 40e-9])
def test_rise_time_of_a_ramp(ramp):
    time = np.linspace(0, 60e-9, 6001)
    value = 1.8 * np.clip((time - 5e-9) / ramp, 0, 1)
    assert measure.rise_time(time, value, 0.18, 1.62, 0) == pytest.approx(0.8 * ramp, abs=2e-11)


def test_rise_time_ignores_a_fall():
    time = np.linspace(0, 60e-9, 6001)
    value = 1.8 * np.clip(1 - np.abs(time - 30e-9) / 20e-9, 0, 1)
    assert measure.rise_time(time, value, 0.18, 1.62, 0) == pytest.approx(16e-9, abs=2e-11)


def test_rise_time_without_a_rise_fails():
    time = np.linspace(0, 60e-9, 6001)
    with pytest.raises(MeasureError, match="never rises through 1.62"):
        measure.rise_time(time, 1.5 * np.clip(time / 20e-9, 0, 1), 0.18, 1.62, 0)
    with pytest.raises(MeasureError, match="already"):
        measure.rise_time(time, np.full_like(time, 1.8), 0.18, 1.62, 0)
    with pytest.raises(MeasureError, match="below high"):
        measure.rise_time(time, time, 1.62, 0.18, 0)


@pytest.mark.parametrize("held", ["high", "low"])
def test_clock_stop(held):
    time, value = clock(stop_at=20, held=held)
    stop, resume = measure.clock_stop(time, value, 0.9)
    if held == "high":
        assert stop == pytest.approx(20 * PERIOD + 15e-12, abs=1e-12)
        assert resume == pytest.approx(20 * PERIOD + 10e-9 + PERIOD + 15e-12, abs=1e-12)
    else:
        assert stop == pytest.approx(19 * PERIOD + PERIOD / 2 + 15e-12, abs=1e-12)
        assert resume == pytest.approx(20 * PERIOD + 10e-9 + 15e-12, abs=1e-12)


def test_clock_without_a_stop_fails():
    with pytest.raises(MeasureError, match="no stop"):
        measure.clock_stop(*clock(), 0.9)
    with pytest.raises(MeasureError, match="too few"):
        measure.clock_stop(*clock(periods=1), 0.9)


def test_clock_that_never_resumes_fails():
    time, value = clock(stop_at=40, held="high", hold=19.5 * PERIOD)
    with pytest.raises(MeasureError, match="never rises again"):
        measure.clock_stop(time, value, 0.9)


# RIPPLE, DRIFT AND SPREAD

def test_peak_to_peak_in_a_window():
    time = np.linspace(0, 10e-9, 10001)
    value = 1.8 + 0.05 * np.sin(2 * math.pi * 1.1e9 * time) + np.where(time < 2e-9, -0.5, 0)
    assert measure.peak_to_peak(time, value, 3e-9, 10e-9) == pytest.approx(0.1, rel=1e-3)
    assert measure.peak_to_peak(time, value, 0, 10e-9) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_mean_drift_of_a_late_step(sign):
    time = np.arange(0, 20 * PERIOD, 1e-12)
    ripple = 0.2 * np.sin(2 * math.pi * F0 * time)
    value = 1.8 + ripple + sign * np.where(time > 14 * PERIOD, 0.03, 0.0)
    assert measure.mean_drift(time, value, 2 * PERIOD, PERIOD) == pytest.approx(0.03, abs=1e-4)
    assert measure.mean_drift(time, 1.8 + ripple, 2 * PERIOD, PERIOD) == pytest.approx(0.0, abs=1e-5)


def test_mean_drift_is_taken_at_the_end_of_the_run():
    time = np.arange(0, 20 * PERIOD, 1e-12)
    bump = np.where((time > 8 * PERIOD) & (time < 12 * PERIOD), 0.05, 0.0)
    late = np.where(time > 19 * PERIOD, 0.02, 0.0)
    assert measure.mean_drift(time, 1.8 + bump, 2 * PERIOD, PERIOD) == pytest.approx(0.0, abs=1e-6)
    assert measure.mean_drift(time, 1.8 + late, 2 * PERIOD, PERIOD) == pytest.approx(0.02, abs=1e-4)


def test_mean_drift_needs_two_periods():
    time = np.arange(0, 3 * PERIOD, 1e-12)
    with pytest.raises(MeasureError, match="too few"):
        measure.mean_drift(time, np.ones_like(time), 2 * PERIOD, PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    assert measure.spread([0.38, 0.41, 0.40][::order]) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        measure.spread([])


def test_summary_spread_skips_codes_without_pulses():
    codes = [[0.0, 0.2, 0.0], [0.30, 0.33, 0.31], [0.36, 0.35, 0.36]]
    assert measure.duty_summary(codes)["spread_max"] == pytest.approx(0.03)
