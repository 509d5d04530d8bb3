import pytest

from pewtank import modelcheck, sweep, trim, trimtable
from pewtank.model import Point


def test_trimmed_codes_by_corner_name(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("# generated\ncorner,duty_code,cap_code\ntt,14,5\nss_hot,15,2\n")
    assert trimtable.trimmed_codes("ss_hot", path) == (15, 2)
    with pytest.raises(SystemExit, match="no row for ff_cold"):
        trimtable.trimmed_codes("ff_cold", path)
    path.write_text("corner,duty_code,cap_code\ntt,fourteen,5\n")
    with pytest.raises(SystemExit, match="not two codes"):
        trimtable.trimmed_codes("tt", path)


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        trimtable.trimmed_codes("tt", tmp_path / "none.csv")


def test_sweep_points_and_a_garbled_line():
    log = ("# tt\npoint source=model temp=25 vdd=1.80 load=50 pout=16.293 de=52.75 peak=4.463\n"
           "point source=transistors temp=-40 vdd=1.80 load=25 pout=16.7 de=55.4 peak=4.79\n")
    rows = sweep.points(log)
    assert [(r["source"], r["temp"], r["load"]) for r in rows] == [("model", 25, 50.0), ("transistors", -40, 25.0)]
    with pytest.raises(SystemExit, match="cannot read"):
        sweep.points("point source=model temp=25 vdd=1.80 load=50 pout=16.2\n")


def test_nearest_codes_and_best_cap():
    duty_at_g = [0.0] * 4 + [0.2 + 0.025 * k for k in range(12)]
    assert modelcheck.nearest_codes(duty_at_g) == [9, 12, 14]
    points = {(d, c): Point(d, c, 1.8, 1.8, 15 - abs(c - 5), 30.0 if c == 5 else 50.0, 4.0, 70, 80)
              for d in trim.DUTY_CODES for c in trim.CAP_CODES}
    # cap code 5 has the most power but misses the efficiency floor
    assert modelcheck.best_cap(points, 9) == 4


def test_model_check_needs_every_target():
    line = ("check target=0.32 duty=9 cap=2 d_g=0.3291 model_pout=12.308 pout=12.009 model_de=49.78 de=49.67 "
            "model_peak=3.332 peak=3.234\n")
    assert len(modelcheck.checks(line * 3)) == 3
    with pytest.raises(SystemExit, match="2 checks"):
        modelcheck.checks(line * 2)
    with pytest.raises(SystemExit, match="cannot read"):
        modelcheck.checks(line.replace(" peak=3.234", "") * 3)
