import math

import pytest

from pewtank import synthesis
from pewtank.synthesis import synthesize

# Table I of the paper, inverse class-E columns: 1.8 V, 500 mW, 2.4 GHz, Q_P = 12.
# I_D is left out: the table prints 227.8 mA, but a lossless stage draws P_o / V_DD = 277.8 mA.
TABLE_I = {
    0.4: {"v_sw_peak": 4.43, "i_sw_peak": 1.24, "v_out": 2.63, "i_out": 0.38, "r_load": 6.91,
          "l_series": 0.05, "l_tank": 0.04, "c_comp": 7.76, "c_tank": 115.2},
    0.5: {"v_sw_peak": 5.15, "i_sw_peak": 0.99, "v_out": 3.35, "i_out": 0.30, "r_load": 11.23,
          "l_series": 0.14, "l_tank": 0.06, "c_comp": 6.80, "c_tank": 70.83},
    0.6: {"v_sw_peak": 6.50, "i_sw_peak": 0.83, "v_out": 4.70, "i_out": 0.21, "r_load": 22.04,
          "l_series": 0.36, "l_tank": 0.12, "c_comp": 5.06, "c_tank": 36.1},
}
SCALE = {"l_series": 1e9, "l_tank": 1e9, "c_comp": 1e12, "c_tank": 1e12}


def decimals(value):
    text = repr(value)
    return len(text.split(".")[1]) if "." in text else 0


def table_misses(duty):
    design = synthesize(duty, 1.8, 2.4e9, 12, p_out=0.5)
    misses = []
    for name, printed in TABLE_I[duty].items():
        value = getattr(design, name) * SCALE.get(name, 1)
        if abs(value - printed) > 0.5 * 10 ** -decimals(printed) + 1e-9:
            misses.append((name, value, printed))
    return misses


@pytest.mark.parametrize("duty", sorted(TABLE_I))
def test_table_i(duty):
    assert table_misses(duty) == []


def test_lossless_supply_current():
    design = synthesize(0.4, 1.8, 2.4e9, 12, p_out=0.5)
    assert design.i_dc == pytest.approx(0.5 / 1.8, rel=1e-9)


@pytest.mark.parametrize("duty", sorted(TABLE_I))
def test_swapped_phase_sign_is_caught(duty, monkeypatch):
    phase = synthesis.phase
    monkeypatch.setattr(synthesis, "phase", lambda d: -phase(d))
    assert table_misses(duty)


def test_phase_at_04():
    assert math.degrees(synthesis.phase(0.4)) == pytest.approx(-7.21, abs=0.005)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, 1.5])
def test_duty_outside_range(duty):
    with pytest.raises(ValueError, match="outside"):
        synthesize(duty, 1.8, 2.4e9, 5, r_load=50)


def test_beta_branch_is_continuous():
    betas = [synthesize(d / 100, 1.8, 2.4e9, 5, r_load=50).beta for d in range(5, 96)]
    assert all(b > 1 for b in betas)
    assert all(b2 > b1 for b1, b2 in zip(betas, betas[1:]))


def test_pewtank_design_point():
    design = synthesize(0.40, 1.8, 2.4e9, 5, r_load=50)
    assert design.p_out_dbm == pytest.approx(18.4, abs=0.05)
    assert design.l_tank * 1e9 == pytest.approx(0.66, abs=0.005)
    assert design.c_tank * 1e12 == pytest.approx(6.6, abs=0.05)
    assert design.v_sw_peak * 1.89 / 1.8 == pytest.approx(4.65, abs=0.005)
    assert design.l_series * 1e9 == pytest.approx(0.347, abs=0.001)
    assert design.v_sw_turn_on == pytest.approx(2.13, abs=0.005)


def test_needs_one_target():
    with pytest.raises(ValueError):
        synthesize(0.4, 1.8, 2.4e9, 5)
    with pytest.raises(ValueError):
        synthesize(0.4, 1.8, 2.4e9, 5, p_out=0.1, r_load=50)
