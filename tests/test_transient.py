import math

import numpy as np
import pytest

from pewtank import measure, transient

PERIOD = transient.PERIOD
VDD = 1.8
STEP = 2e-12


def trapezoid(time, rise, width, edge=30e-12, high=VDD):
    """One pulse whose rising edge starts at rise and whose falling edge starts width later."""
    return high * np.minimum(np.clip((time - rise) / edge, 0, 1), np.clip((rise + width + edge - time) / edge, 0, 1))


def stopped_run(held="high", recovery_db=-0.3, long_pulse=0.5e-9):
    stop_at = 84 * PERIOD
    resume = stop_at + 10e-9 + (PERIOD if held == "high" else 0)
    time = np.arange(0, resume + 40e-9 + 13 * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    running = (time < stop_at - (PERIOD / 2 if held == "low" else 0)) | (time >= resume)
    clock = np.where(running, VDD * np.minimum(np.clip(phase / 30e-12, 0, 1),
                                               np.clip((PERIOD / 2 - phase) / 30e-12 + 1, 0, 1)), 0.0)
    if held == "high":
        clock = np.maximum(clock, trapezoid(time, stop_at, 10e-9))
    gain = np.where(time > resume + 20e-9, 10 ** (recovery_db / 20), 1.0)
    output = 2.5 * gain * np.sin(2 * math.pi * transient.F0 * time)
    gate = np.where(running, VDD * ((phase > 0.1 * PERIOD) & (phase < 0.5 * PERIOD)), 0.0)
    gate = np.maximum(gate, trapezoid(time, stop_at + 0.1 * PERIOD, long_pulse))
    switch = 2.2 + 2.6 * np.sin(2 * math.pi * transient.F0 * time) + trapezoid(time, resume + 3e-9, 1e-9, high=0.3)
    return {"time": time, transient.CLOCK: clock, transient.OUTPUT: output, transient.GATE: gate,
            transient.SWITCH: switch}


def enable_run(bump=0.2, spike_before=12e-9):
    en_fall, en_rise = 35e-9, 65e-9
    time = np.arange(0, 100e-9, STEP)
    enable = (trapezoid(time, 0, en_fall, edge=100e-12)
              + trapezoid(time, en_rise, 100e-9, edge=100e-12))
    phase = np.mod(time, PERIOD)
    pulsing = (time < en_fall + 15e-9) | (time > en_rise + 5e-9)
    gate = np.where(pulsing, VDD * ((phase > 0.1 * PERIOD) & (phase < 0.5 * PERIOD)), 0.05)
    gate = np.maximum(gate, trapezoid(time, en_rise - spike_before, 0.2e-9, high=1.8))
    gate = np.maximum(gate, trapezoid(time, en_rise - 5e-9, 0.2e-9, high=bump))
    switch = 2.0 + 2.7 * np.sin(2 * math.pi * transient.F0 * time)
    return {"time": time, transient.ENABLE: enable, transient.GATE: gate, transient.SWITCH: switch}


# STOPPED CLOCK

@pytest.mark.parametrize("held", ["high", "low"])
def test_stopped_clock_figures(held):
    figures = transient.stopped_clock(stopped_run(held), VDD)
    assert figures["on_time_max_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["vds_peak_v"] == pytest.approx(5.1, abs=0.01)
    assert figures["pout_recovery_db"] == pytest.approx(-0.3, abs=0.01)


def test_recovery_to_half_power():
    figures = transient.stopped_clock(stopped_run(recovery_db=-3.0103), VDD)
    assert figures["pout_recovery_db"] == pytest.approx(-3.01, abs=0.01)
    figures = transient.stopped_clock(stopped_run(recovery_db=0.4), VDD)
    assert figures["pout_recovery_db"] == pytest.approx(0.4, abs=0.01)


def test_on_time_of_a_stuck_gate():
    figures = transient.stopped_clock(stopped_run(long_pulse=1.4e-9), VDD)
    assert figures["on_time_max_ns"] == pytest.approx(1.4, abs=0.01)


def test_clock_that_never_stops_fails():
    data = stopped_run()
    data[transient.CLOCK] = VDD * (np.mod(data["time"], PERIOD) < PERIOD / 2)
    with pytest.raises(measure.MeasureError, match="no stop"):
        transient.stopped_clock(data, VDD)


# ENABLE

def test_enable_figures():
    figures = transient.enable(enable_run(), VDD)
    assert figures["g_low_max_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["vds_peak_v"] == pytest.approx(4.7, abs=1e-3)


def test_enable_judges_the_last_10_ns_only():
    assert transient.enable(enable_run(spike_before=11e-9), VDD)["g_low_max_v"] == pytest.approx(0.2, abs=1e-3)
    assert transient.enable(enable_run(spike_before=9e-9), VDD)["g_low_max_v"] == pytest.approx(1.8, abs=1e-3)


def test_enable_that_never_rises_again_fails():
    data = enable_run()
    data[transient.ENABLE] = np.where(data["time"] > 50e-9, 0.0, data[transient.ENABLE])
    with pytest.raises(measure.MeasureError, match="never rises again"):
        transient.enable(data, VDD)


# COMMAND

def test_unknown_bench_fails():
    with pytest.raises(SystemExit, match="name one bench"):
        transient.main(["nobench"])


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="cannot read"):
        transient.main(["enable"])


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    data = enable_run()
    names = [transient.SWITCH, transient.GATE, transient.ENABLE]
    rows = np.column_stack([data["time"]] + [data[name] for name in names])
    np.savetxt(tmp_path / "enable.txt", rows, header=" ".join(["time"] + names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    transient.main(["enable"])
    assert capsys.readouterr().out.splitlines() == ["vds_peak_v = 4.7000", "g_low_max_v = 0.2000"]
