import math
from pathlib import Path

import numpy as np
import pytest

from pewtank import losses, pa
from pewtank.pa import Supply

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
TANK = losses.Tank(("@c.xpa.xtank.xcdc0.c1[i]", "@c.xpa.xtank.xcdc1.c1[i]"), ("@c.xpa.xtank.xcp0.c1[i]",))
SUPPLY = Supply(1.8, 1.8)
SWITCH = {"cfix": 0.15e-12, "cgd": 0.54e-12, "cj0": 0.26e-12, "pb": 0.55, "mj": 0.42, "vt": 0.82}


def synthetic():
    """Waveforms that obey KCL at every drain-side node, with 40 mW at f0 in the load."""
    time = np.arange(0, pa.SETTLE + pa.MEASURED_PERIODS * pa.PERIOD + 1e-9, 2e-12)
    phase = 2 * math.pi * pa.F0 * time
    data = {"time": time}

    # RFOUT and its parts
    rfout = 2.0 * np.sin(phase) + 0.1 * np.sin(2 * phase)
    load = rfout / pa.LOAD
    tank_coil = 0.02 * np.sin(phase - 1)
    parallel = 0.003 * np.cos(phase)
    wire_out = 0.001 * np.cos(phase)
    dc = load + tank_coil + parallel + wire_out

    # X and SW
    coil = 0.05 + 0.04 * np.sin(phase)
    bank = 0.01 * np.cos(phase)
    wire_x = 0.005 * np.cos(phase)
    choke = coil + bank + wire_x + dc
    choke_resistor = 0.001 * np.sin(phase)

    data.update({
        losses.RFOUT: rfout,
        losses.X: 1.8 + 1.5 * np.sin(phase + 0.3),
        losses.SW: 1.8 + 2.0 * np.sin(phase + 0.2),
        losses.G: 0.9 + 0.9 * np.sign(np.cos(phase)),
        losses.VDDPA_SOURCE: np.full_like(time, 1.8),
        losses.VDDPA: 1.8 - 0.05 * choke,
        losses.VDDPA_CURRENT: -choke,
        losses.VDD_SOURCE: np.full_like(time, 1.8),
        losses.VDD: np.full_like(time, 1.8 - 0.1 * 0.04),
        losses.VDD_CURRENT: np.full_like(time, -0.04),
        losses.COIL: coil,
        losses.COIL_POWER: 0.2 * coil**2,
        losses.CHOKE_INDUCTOR: choke - choke_resistor,
        losses.CHOKE_RESISTOR: choke_resistor,
        losses.CHOKE_POWER: 10 * choke_resistor**2,
        losses.STRAP_DRAIN: -coil,
        losses.STRAP_SOURCE: coil + 0.001 * np.cos(phase),
        losses.STRAP_DRAIN_POWER: 0.123 * coil**2,
        losses.STRAP_SOURCE_POWER: 0.066 * coil**2,
        losses.BANK_FEED: bank,
        losses.TANK_COIL: tank_coil,
        losses.TANK_COIL_POWER: 0.4 * tank_coil**2,
        losses.WIRE_X: wire_x,
        losses.WIRE_OUT: wire_out,
    })
    for name in TANK.dc:
        data[name] = dc / len(TANK.dc)
    for name in TANK.parallel:
        data[name] = parallel / len(TANK.parallel)
    return data


# CLOSURE

def test_consistent_waveforms_close():
    result = losses.account(synthetic(), TANK, 15, 6, SUPPLY, SWITCH)
    losses.check(result)
    assert abs(result.residue_pct) < 1e-6
    assert result.lines["load"] == pytest.approx(0.04, rel=1e-3)
    assert result.lines["harmonics"] == pytest.approx(0.1**2 / (2 * pa.LOAD), abs=1e-5)
    assert result.vddpa_share("load") == pytest.approx(100 * 0.04 / result.pdc_vddpa, rel=1e-3)
    assert result.vddpa_sum_pct == pytest.approx(100, abs=1e-4)
    assert result.total_sum_pct == pytest.approx(100, abs=1e-4)


def test_a_part_left_out_breaks_the_closure():
    data = synthetic()
    data[losses.BANK_FEED] = np.zeros_like(data["time"])
    result = losses.account(data, TANK, 15, 6, SUPPLY, SWITCH)
    assert result.residue_pct > losses.CLOSURE_LIMIT_PCT
    with pytest.raises(losses.LossError, match="differ by"):
        losses.check(result)


def test_a_failed_closure_exits_non_zero(monkeypatch, tmp_path, capsys):
    data = synthetic()
    data[losses.BANK_FEED] = np.zeros_like(data["time"])
    monkeypatch.setattr(losses.model, "switch_figures", lambda *args: (SWITCH, 0.0))
    monkeypatch.setattr(losses, "simulate",
                        lambda folder, duty, cap, supply, header, netlist, switch:
                        losses.account(data, TANK, duty, cap, supply, SWITCH))
    status = losses.main(["--duty", "15", "--cap", "6", "--header", "h", "--netlist", "n",
                          "--folder", str(tmp_path)])
    assert status != 0
    assert "closure_residue_pct = " in capsys.readouterr().out


def test_driver_power_enters_only_the_total_share():
    result = losses.account(synthetic(), TANK, 15, 6, SUPPLY, SWITCH)
    assert result.vddpa_share("drivers") is None
    assert result.total_share("drivers") == pytest.approx(100 * 1.8 * 0.04 / result.pdc_total)


# WAVEFORM FILES

def test_a_missing_vector_fails():
    with pytest.raises(losses.LossError, match="lacks the vectors"):
        losses.read_run(CASES / "losses_missing_vector.txt", losses.vectors(losses.Tank(
            ("@c.xpa.xtank.xcdc0.c1[i]",), ("@c.xpa.xtank.xcp0.c1[i]",))))


def test_an_unparsed_line_fails():
    with pytest.raises(losses.LossError, match="not numeric"):
        losses.read_run(CASES / "losses_unparsed_line.txt", losses.vectors(losses.Tank(
            ("@c.xpa.xtank.xcdc0.c1[i]",), ("@c.xpa.xtank.xcp0.c1[i]",))))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(losses.LossError, match="cannot read"):
        losses.read_run(tmp_path / "none.txt", losses.vectors(TANK))


# NETLIST AND DECK

def test_tank_units_are_told_apart_by_their_nodes():
    tank = losses.tank_parts(ROOT / "spice" / "pt_tank.spice")
    assert "@c.xpa.xtank.xcdc0.c1[i]" in tank.dc
    assert "@c.xpa.xtank.xcp0.c1[i]" in tank.parallel
    assert not set(tank.dc) & set(tank.parallel)


def test_a_netlist_without_the_tank_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pt_coil A B\nL1 A B 1n\n.ends\n")
    with pytest.raises(losses.LossError, match="no subcircuit pt_tank"):
        losses.tank_parts(netlist)


def test_deck_saves_and_writes_every_vector():
    names = losses.vectors(TANK)
    text = losses.deck(15, 6, SUPPLY, "header.spice", "cells.spice", "run.txt", names)
    save = next(line for line in text.splitlines() if line.startswith(".save"))
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert save.split()[1:] == names
    assert wrdata.split()[2:] == names
    assert "{" not in text


# BENCH

def test_bench_variables_set_the_run(monkeypatch):
    environment = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "run",
                   "SIGNOFF_VDD": "1.71", "SIGNOFF_VDDPA": "1.89"}
    options = losses.arguments(["--duty", "9", "--cap", "4"], environment)
    assert (options.header, options.netlist, options.folder) == ("h.spice", "n.spice", "run")
    assert (options.vdd, options.vddpa) == (1.71, 1.89)
    with pytest.raises(SystemExit):
        losses.arguments(["--duty", "9", "--cap", "4", "--vdd", "1.8"], environment)


def test_codes_are_needed_for_one_point():
    with pytest.raises(SystemExit):
        losses.arguments(["--header", "h", "--netlist", "n", "--folder", "f"], {})


def test_cds_line_takes_the_drain_voltage_at_the_threshold():
    data = synthetic()
    tau = data["time"] % pa.PERIOD
    edge = 40e-12
    data[losses.G] = 1.8 * np.clip(np.minimum(tau / edge, (pa.PERIOD / 2 - tau) / edge), 0, 1)
    data[losses.SW] = np.where(tau < pa.PERIOD / 2, 2.0 * np.clip(1 - tau / edge, 0, 1), 2.0)
    linear = {"cfix": 1e-12, "cgd": 0.5e-12, "cj0": 0.0, "pb": 1.0, "mj": 0.0, "vt": 0.9}
    result = losses.account(data, TANK, 15, 6, SUPPLY, linear)

    # the gate passes 0.9 V at 20 ps, where SW reads 1.0 V; C_gd is left out
    assert result.extra["turn_on_v"] == pytest.approx(1.0, abs=0.01)
    assert result.lines["switch_cds"] == pytest.approx(pa.F0 * 0.5e-12 * 1.0**2, rel=0.02)
    assert result.lines["switch_straps"] > 0
    assert abs(result.residue_pct) < 1e-6
