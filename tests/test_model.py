import numpy as np
import pytest

from pewtank import model


# FITS

def test_channel_fit_recovers_its_own_law():
    truth = {"vt": 0.8, "isat": 0.15, "ron": 2.7, "alpha": 1.5, "knee": 2.4, "gds": 0.015}
    vd = np.linspace(0, 2.5, 51)
    curves = {}
    for share in (0.5, 0.6, 0.7, 0.8, 0.9, 1.0):
        gate = share * 1.8
        curves[gate] = (vd, model.channel_current(vd, gate, 1.8, **truth))
    fitted, error = model.fit_channel(curves, 1.8)
    assert error < 2e-3
    for name in ("isat", "ron"):
        assert fitted[name] == pytest.approx(truth[name], rel=0.03)
    assert fitted["vt"] == pytest.approx(0.8, abs=0.03)


def test_junction_fit_recovers_its_own_law():
    bias = np.array([0.25, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5])
    capacitance = 0.15e-12 + 0.26e-12 * (1 + bias / 0.6) ** -0.42
    fitted, error = model.fit_junction(bias, capacitance)
    assert error < 2e-15
    assert fitted["cfix"] + fitted["cj0"] == pytest.approx(0.41e-12, rel=0.03)


def test_junction_fit_without_a_positive_law_fails():
    bias = np.array([0.5, 1, 2, 4])
    with pytest.raises(model.ModelError, match="positive"):
        model.fit_junction(bias, -1e-12 * np.ones_like(bias))


def test_simplex_finds_a_bowl():
    best, value = model.nelder_mead(lambda p: (p[0] - 1) ** 2 + 3 * (p[1] + 2) ** 2, [0, 0], [0.5, 0.5])
    assert best == pytest.approx([1, -2], abs=1e-3)


# LOG LINES

def test_echoed_lines():
    log = "noise\ncap 0.25 9.4E-13 5.6E-13\ncap 0.5 9.0E-13 5.5E-13\ngate 0.25 1.9E-12\n"
    assert model.echoed(log, "cap", 3) == [[0.25, 9.4e-13, 5.6e-13], [0.5, 9.0e-13, 5.5e-13]]


@pytest.mark.parametrize("log, match", [("cap 0.25 9.4E-13\n", "cannot read"),
                                        ("cap 0.25 9.4E-13 nan?\n", "cannot read"),
                                        ("gate 0.25 1.9E-12\n", "no 'cap' line")])
def test_echoed_lines_that_cannot_be_read_fail(log, match):
    with pytest.raises(model.ModelError, match=match):
        model.echoed(log, "cap", 3)


def test_driver_levels_need_all_four():
    log = "driver high 0 1.8\ndriver high 0.05 1.56\ndriver low 0 0\n"
    with pytest.raises(model.ModelError, match="low"):
        model.driver_levels(log)
    levels = model.driver_levels(log + "driver low -0.05 0.104\n")
    assert levels["low", -0.05] == pytest.approx(0.104)


def test_unreadable_driver_line_fails():
    with pytest.raises(model.ModelError, match="cannot read"):
        model.driver_levels("driver high 50m 1.55\n")


# NETLIST

NETLIST = """\
.subckt pt_coil A B l=0.347n
L1 A m {l}
R1 m B 0.17
.ends
.subckt pt_tank RFOUT X VSS
Xlp RFOUT VSS pt_coil l=0.663n
.ends pt_tank
.subckt pt_coil A B l=1n
L1 A B {l}
.ends
.subckt pt_choke A B l=15n
L1 A B {l}
.ends
"""


def test_first_definition_of_each_passive_cell():
    text = model.subcircuits(NETLIST, model.PASSIVE)
    assert text.count(".subckt pt_coil") == 1
    assert "R1 m B 0.17" in text
    assert ".subckt pt_tank" in text and ".subckt pt_choke" in text


def test_missing_passive_cell_fails():
    with pytest.raises(model.ModelError, match="pt_choke"):
        model.subcircuits(NETLIST.split(".subckt pt_choke")[0], model.PASSIVE)


# DRIVE CHAIN

def chain_wave(duties, height=1.8, edge=30e-12):
    """A drive chain's G: each code holds its duty for the segment, with linear edges."""
    step = 1e-12
    stop = model.CHAIN_HOLD + (len(duties) - 1) * model.CHAIN_SEGMENT + step
    time = np.arange(0, stop, step)
    code = np.clip(np.floor((time - model.CHAIN_HOLD) / model.CHAIN_SEGMENT) + 1, 0, len(duties) - 1).astype(int)
    duty = np.array(duties)[code]
    phase = (time % model.PERIOD) / model.PERIOD
    high = duty * model.PERIOD
    t = phase * model.PERIOD - 0.2 * model.PERIOD
    ramp = 1.25 * edge
    level = np.clip(np.minimum(t / ramp + 0.5, (high - t) / ramp + 0.5), 0, 1)
    level[duty == 0] = 0
    return {"time": time, "v(g)": height * level, "i(vvdd)": -0.04 * np.ones_like(time)}


def test_chain_figures_from_a_synthetic_wave():
    duties = [0.0] * 4 + [0.20 + 0.02 * k for k in range(12)]

    class Supply:
        vdd = 1.8
    duty, current, rise, fall = model.chain_figures(chain_wave(duties), Supply, 1.8)
    assert duty[:4] == [0.0] * 4
    assert duty[4:] == pytest.approx(duties[4:], abs=0.004)
    assert current == pytest.approx([0.04] * 16)
    assert rise == pytest.approx(0.6 * 1.25 * 30e-12, rel=0.05)
    assert fall == pytest.approx(rise, rel=0.05)


def test_chain_without_full_pulses_fails():
    class Supply:
        vdd = 1.8
    with pytest.raises(model.ModelError, match="edges"):
        model.chain_figures(chain_wave([0.0] * 16), Supply, 1.8)


# GRID FILES

def test_grid_file_round_trip(tmp_path):
    points = {(d, c): model.Point(d, c, 1.8, 1.8, 15 + 0.1 * d, 50.0 - c, 4 + 0.05 * d, 70.0, 80.0 + c)
              for d in model.DUTY_CODES for c in model.CAP_CODES}
    points[0, 0] = model.dead_point(0, 0, type("Supply", (), {"vdd": 1.8, "vddpa": 1.8}))
    path = tmp_path / "grid.csv"
    model.write_grid(path, points)
    assert model.read_grid(path) == points


def test_short_grid_file_fails(tmp_path):
    path = tmp_path / "grid.csv"
    model.write_grid(path, {(3, 4): model.Point(3, 4, 1.8, 1.8, 15.0, 50.0, 4.0, 70.0, 80.0)})
    with pytest.raises(model.ModelError, match="1 code pairs"):
        model.read_grid(path)


def test_drain_charge_energy_of_a_linear_capacitance():
    switch = {"cfix": 0.3e-12, "cgd": 0.5e-12, "cj0": 0.2e-12, "pb": 0.7, "mj": 0.0}
    assert model.drain_charge_energy(switch, 2.0) == pytest.approx(0.5 * 1e-12 * 4.0, rel=1e-6)
