import numpy as np
import pytest

from pewtank import dutysweep, measure

PERIOD = dutysweep.PERIOD
SEGMENT = 6 * PERIOD
VDD = 1.8


def sweep_run(hold=40e-9, duty=lambda code: 0.2 + 0.02 * code, vddg=None, step=2e-12):
    """Gate pulses whose width follows the code, and code bit 0 as the deck drives it."""
    time = np.arange(0, hold + 15 * SEGMENT + step / 2, step)
    code = np.clip(np.floor((time - hold) / SEGMENT) + 1, 0, 15).astype(int)
    phase = np.mod(time, PERIOD)
    width = np.array([duty(k) for k in range(16)])[code] * PERIOD
    edge = 20e-12
    rise = 0.1 * PERIOD
    gate = VDD * np.minimum(np.clip((phase - rise) / edge + 0.5, 0, 1),
                            np.clip((rise + width - phase) / edge + 0.5, 0, 1))
    bit = VDD * (code % 2)
    return {
        "time": time,
        dutysweep.GATE: gate,
        dutysweep.VDDG: np.full_like(time, 1.75) if vddg is None else vddg(time),
        dutysweep.CODE_BIT: bit,
    }


@pytest.mark.parametrize("hold", [40e-9, 50e-9])
def test_sweep_of_known_codes(hold):
    summary = dutysweep.sweep(sweep_run(hold=hold), VDD)
    assert summary["means"] == pytest.approx([0.2 + 0.02 * k for k in range(16)], abs=2e-3)
    assert summary["step_min"] == pytest.approx(0.02, abs=2e-3)
    assert summary["spread_max"] == pytest.approx(0.0, abs=2e-3)
    assert summary["vddg_drift"] == pytest.approx(0.0, abs=1e-6)


def test_vddg_still_rising_shows_as_drift():
    rising = lambda time: 1.66 + 0.072 * np.clip((time - 25e-9) / 20e-9, 0, 1)
    summary = dutysweep.sweep(sweep_run(vddg=rising), VDD)
    assert 100 * summary["vddg_drift"] == pytest.approx(2.0, abs=0.05)


def test_load_drop_after_the_first_reading_is_not_drift():
    dropping = lambda time: np.where(time > 42e-9, 1.69, 1.75)
    summary = dutysweep.sweep(sweep_run(vddg=dropping), VDD)
    assert summary["vddg_drift"] == pytest.approx(0.0, abs=1e-6)


def test_hold_shorter_than_the_lookback_fails():
    data = sweep_run()
    keep = data["time"] >= 30e-9
    with pytest.raises(measure.MeasureError, match="too short"):
        dutysweep.sweep({name: values[keep] for name, values in data.items()}, VDD)


def test_missing_code_edge_fails():
    data = sweep_run()
    data[dutysweep.CODE_BIT] = np.where(data["time"] > 70e-9, 0.0, data[dutysweep.CODE_BIT])
    with pytest.raises(measure.MeasureError, match="not 15"):
        dutysweep.sweep(data, VDD)


def test_bench_without_vddg_fails(tmp_path, monkeypatch):
    data = sweep_run()
    names = [dutysweep.GATE, dutysweep.CODE_BIT]
    rows = np.column_stack([data["time"]] + [data[name] for name in names])
    np.savetxt(tmp_path / "duty.txt", rows, header=" ".join(["time"] + names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="lacks"):
        dutysweep.main()
