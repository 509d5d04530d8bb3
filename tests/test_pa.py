import math

import numpy as np
import pytest

from pewtank import pa
from pewtank.pa import PEAK_SUPPLY, Supply

LIMITS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25
params = {vddpa = 1.71}

[[corner]]
name = "bare"
process = "tt"
vdd = 1.80
temp = 25
"""


# SUPPLIES

def split_deck(duty=5, cap=3, supply=Supply(1.71, 1.89)):
    text = pa.deck(duty, cap, supply, "header.spice", "netlist.spice", "run.txt")
    return text, {line.split()[0]: line for line in text.splitlines() if line and line[0] in "VR"}


def test_each_supply_gets_its_own_value():
    _, lines = split_deck()
    assert lines["Vvdd"].split()[1:] == ["vdd_src", "0", "1.71"]
    assert lines["Vvddpa"].split()[1:] == ["vddpa_src", "0", "1.89"]


def test_drain_supply_leaks_nowhere_else():
    text, lines = split_deck()
    assert "{" not in text
    holding = [line for line in text.splitlines() if "1.89" in line]
    assert holding == [lines["Vvddpa"]]
    assert "1.71" not in lines["Vvddpa"]


def test_driver_supply_sets_clock_enable_and_codes():
    _, lines = split_deck(duty=5, cap=3)
    assert "pulse(0 1.71 " in lines["Vclk"]
    assert lines["Ven"].endswith("100p 1.71)")
    levels = {name: line.split()[-1] for name, line in lines.items()
              if name.startswith(("Vduty", "Vctrim"))}
    assert levels == {"Vduty0": "1.71", "Vduty1": "0", "Vduty2": "1.71", "Vduty3": "0",
                      "Vctrim0": "1.71", "Vctrim1": "1.71", "Vctrim2": "0"}


def test_equal_supplies_keep_the_plain_run_name():
    assert pa.run_name(10, 4, Supply(1.8, 1.8)) == "pa_d10_c4_1.80"
    assert pa.run_name(10, 4, Supply(1.8, 1.71)) == "pa_d10_c4_1.80_vddpa1.71"


def test_corner_supply_reads_vddpa_from_the_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    assert pa.corner_supply("tt", limits) == Supply(1.80, 1.71)
    with pytest.raises(SystemExit, match="no vddpa"):
        pa.corner_supply("bare", limits)
    with pytest.raises(SystemExit, match="not in"):
        pa.corner_supply("nocorner", limits)


def test_corner_supply_of_the_locked_limits():
    assert pa.corner_supply("ss_hot") == Supply(1.71, 1.71)
    assert pa.corner_supply("ff_cold") == Supply(1.89, 1.89)


def test_bench_supply_takes_both_parameters():
    assert pa.bench_supply({"SIGNOFF_VDD": "1.8", "SIGNOFF_VDDPA": "1.71"}) == Supply(1.8, 1.71)
    with pytest.raises(SystemExit, match="SIGNOFF_VDDPA"):
        pa.bench_supply({"SIGNOFF_VDD": "1.8"})


# FIGURES

def synthetic_run(vdd=1.8, vddpa=1.71, ripple=0.045, ramp=20e-9, duties=(0.38, 0.42)):
    step = 1e-12
    stop = pa.SETTLE + pa.MEASURED_PERIODS * pa.PERIOD
    time = np.arange(0, stop + step, step)
    phase = np.mod(time, pa.PERIOD) / pa.PERIOD
    index = np.floor(time / pa.PERIOD).astype(int)
    width = np.where(index % 2 == 0, duties[0], duties[1])
    gate = np.where((phase > 0.1) & (phase < 0.1 + width), vdd, 0.0)
    data = {
        "time": time,
        "v(rfout)": 2.0 * np.sin(2 * math.pi * pa.F0 * time),
        "v(xpa.sw)": 2.0 + 2.5 * np.sin(2 * math.pi * pa.F0 * time),
        "v(xpa.xcore.g)": gate,
        "v(vdd_src)": np.full_like(time, vdd),
        "v(vddpa_src)": np.full_like(time, vddpa),
        "i(vvdd)": np.full_like(time, -0.03),
        "i(vvddpa)": np.full_like(time, -0.05),
        "v(vdd)": vdd + ripple * np.sin(2 * math.pi * 1.1e9 * time),
        pa.VDDG: vdd * np.clip(time / ramp, 0, 1),
    }
    for node in pa.FLOATING:
        data[node] = np.full_like(time, 0.4)
    return data


def test_figures_of_a_known_run():
    result = pa.figures(synthetic_run(), 8, 4, Supply(1.8, 1.71))
    assert result.pout_dbm == pytest.approx(10 * math.log10(4 / 100 / 1e-3), abs=0.01)
    assert result.pdc_vdd_mw == pytest.approx(54.0, rel=1e-3)
    assert result.pdc_vddpa_mw == pytest.approx(85.5, rel=1e-3)
    assert result.drain_efficiency_pct == pytest.approx(100 * 40 / 85.5, rel=1e-3)
    assert result.vds_peak_v == pytest.approx(4.5, abs=1e-3)
    assert result.duty_g == pytest.approx(0.40, abs=2e-3)
    assert result.duty_spread == pytest.approx(0.04, abs=3e-3)
    assert result.vdd_ripple_pct == pytest.approx(100 * 0.09 / 1.8, rel=0.02)
    assert result.vddg_rise_ns == pytest.approx(16.0, abs=0.01)
    assert result.supply == Supply(1.8, 1.71)


def test_vddg_that_never_settles_fails():
    data = synthetic_run()
    data[pa.VDDG] = np.full_like(data["time"], 1.8)
    with pytest.raises(pa.measure.MeasureError, match="already"):
        pa.figures(data, 8, 4, Supply(1.8, 1.8))


def test_missing_vddg_fails(tmp_path):
    data = synthetic_run()
    names = [name for name in pa.VECTORS if name != pa.VDDG]
    path = tmp_path / "run.txt"
    rows = np.column_stack([data["time"][:100]] + [data[name][:100] for name in names])
    header = " ".join(["time"] + names)
    np.savetxt(path, rows, header=header, comments="")
    with pytest.raises(pa.measure.MeasureError, match="lacks"):
        pa.measure.read_wrdata(path, pa.VECTORS)


# BENCH

def fake_simulate(calls):
    def simulate(folder, duty, cap, supply):
        calls.append((duty, cap, supply))
        return pa.Result(duty_code=duty, cap_code=cap, vdd=supply.vdd, vddpa=supply.vddpa,
                         pout_dbm=15 + 0.1 * duty - 0.1 * (cap - 4) ** 2, drain_efficiency_pct=55,
                         vds_peak_v=(4.32 + 0.1 * duty) * supply.vddpa / 1.89, pdc_vdd_mw=60,
                         pdc_vddpa_mw=70, h2_rejection_db=22, duty_g=0.2 + 0.02 * duty)
    return simulate


def fake_grids(supplies_seen):
    def grids(folder, supplies):
        supplies_seen.extend(supplies)
        return {supply: {(duty, cap): pa.model.Point(duty, cap, supply.vdd, supply.vddpa,
                                                     15.05 + 0.1 * duty - 0.1 * (cap - 4) ** 2, 55.0,
                                                     (4.12 + 0.1 * duty) * supply.vddpa / 1.89, 60.0, 70.0)
                         for duty in pa.trim.DUTY_CODES for cap in pa.trim.CAP_CODES}
                for supply in supplies}
    return grids


@pytest.mark.parametrize("vdd, vddpa, extra", [("1.8", "1.8", 1), ("1.89", "1.89", 0), ("1.75", "1.8", 1)])
def test_bench_judges_the_trimmed_codes_at_its_supply(monkeypatch, capsys, tmp_path, vdd, vddpa, extra):
    calls, supplies = [], []
    monkeypatch.setattr(pa, "simulate", fake_simulate(calls))
    monkeypatch.setattr(pa, "model_grids", fake_grids(supplies))
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": vdd,
                        "SIGNOFF_VDDPA": vddpa}.items():
        monkeypatch.setenv(name, value)
    pa.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # the model's peak passes up to duty code 7, the transistors' up to 5
    assert out["duty_code"] == "5"
    assert out["cap_code"] == "4"
    assert out["vds_peak_v"] == f"{(4.32 + 0.5) * float(vddpa) / 1.89:.4f}"
    assert out["trim_runs"] == str(len(calls))
    assert calls[:3] == [(7, 4, PEAK_SUPPLY), (6, 4, PEAK_SUPPLY), (5, 4, PEAK_SUPPLY)]
    assert len(calls) == 3 + extra
    assert (5, 4, Supply(vdd, vddpa)) in calls
    assert float(out["model_error_db"]) == pytest.approx(0.05, abs=1e-4)
    assert set(supplies) == {Supply(1.8, 1.8), PEAK_SUPPLY, Supply(vdd, vddpa)}
