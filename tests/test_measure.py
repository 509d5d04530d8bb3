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
