import math

import pytest

from pewtank import pa


def landscape(best_cap, peak_per_code=0.06, peak_at_8=4.7, vdd=1.8, efficient_cap=None):
    """A fake amplifier: power peaks at best_cap, efficiency at efficient_cap, peak rises with duty."""
    efficient_cap = best_cap if efficient_cap is None else efficient_cap
    calls = []

    def run(duty, cap):
        calls.append((duty, cap))
        return pa.Result(
            duty_code=duty, cap_code=cap, vdd=vdd,
            pout_dbm=15 + 0.15 * duty - 0.1 * (cap - best_cap) ** 2,
            drain_efficiency_pct=60 - 2.0 * (cap - efficient_cap) ** 2 - 0.1 * duty,
            vds_peak_v=(peak_at_8 + peak_per_code * (duty - 8)) * vdd / pa.PEAK_SUPPLY,
            pdc_vdd_mw=50, pdc_vddpa_mw=80, h2_rejection_db=30,
            duty_g=0.19 + 0.019 * duty,
        )
    return run, calls


def highest_feasible_code(peak_at_8=4.7, peak_per_code=0.06):
    return 8 + math.floor((pa.PEAK_TARGET - peak_at_8) / peak_per_code + 1e-9)


@pytest.mark.parametrize("best_cap", [2, 3, 5, 6])
def test_trim_finds_cap_and_duty(best_cap):
    run, calls = landscape(best_cap)
    trim = pa.Trim(run)
    chosen = trim.search()
    assert len(calls) <= pa.TRIM_RUNS
    assert len(set(calls)) == len(calls)
    assert chosen.cap_code == best_cap
    assert chosen.peak_at(pa.PEAK_SUPPLY) <= pa.PEAK_TARGET
    assert chosen.duty_code == highest_feasible_code()


def test_trim_prefers_power_to_efficiency():
    run, _ = landscape(5, efficient_cap=3)
    chosen = pa.Trim(run).search()
    assert chosen.cap_code == 5
    assert chosen.drain_efficiency_pct >= pa.EFFICIENCY_FLOOR


def test_trim_keeps_the_efficiency_floor():
    run, _ = landscape(6, efficient_cap=1)
    chosen = pa.Trim(run).search()
    assert chosen.drain_efficiency_pct >= pa.EFFICIENCY_FLOOR
    assert chosen.cap_code == 4


def test_trim_steps_duty_down_when_peak_is_high():
    run, calls = landscape(4, peak_at_8=5.1)
    chosen = pa.Trim(run).search()
    assert chosen.peak_at(pa.PEAK_SUPPLY) <= pa.PEAK_TARGET
    assert chosen.duty_code == highest_feasible_code(peak_at_8=5.1)
    assert len(calls) <= pa.TRIM_RUNS


def test_trim_keeps_lowest_peak_when_nothing_is_feasible():
    run, _ = landscape(4, peak_at_8=7.0, peak_per_code=0.01)
    trim = pa.Trim(run)
    chosen = trim.search()
    assert chosen.peak_at(pa.PEAK_SUPPLY) > pa.PEAK_TARGET
    at_cap = [r for r in trim.results.values() if r.cap_code == chosen.cap_code]
    assert chosen.vds_peak_v == min(r.vds_peak_v for r in at_cap)


def test_trim_scales_peak_from_a_low_supply():
    run, _ = landscape(4, vdd=1.71)
    chosen = pa.Trim(run).search()
    assert chosen.vds_peak_v * pa.PEAK_SUPPLY / 1.71 <= pa.PEAK_TARGET
    assert chosen.duty_code == highest_feasible_code()


@pytest.mark.parametrize("points, top", [([(2, 50), (4, 58), (6, 52)], 4 + 2 / 14),
                                          ([(6, 52), (2, 50), (4, 58)], 4 + 2 / 14),
                                          ([(2, 58), (4, 50), (6, 52)], 2)])
def test_vertex(points, top):
    assert pa.vertex(points) == pytest.approx(top, abs=0.01)


def test_check_at_high_supply_steps_duty_down():
    run, calls = landscape(4, vdd=1.71)

    def check(duty, cap):
        # the peak at 1.89 V sits 0.3 V above the linear scaling of the 1.71 V run
        result = run(duty, cap)
        return pa.Result(**{**result.__dict__, "vdd": pa.PEAK_SUPPLY,
                            "vds_peak_v": result.peak_at(pa.PEAK_SUPPLY) + 0.3})

    trim = pa.Trim(run, check=check)
    chosen = trim.search()
    checked = next(iter(trim.checks.values()))
    assert checked.vds_peak_v > pa.CHECK_TARGET
    assert chosen.duty_code < checked.duty_code
    assert len(trim.results) + len(trim.checks) <= pa.TRIM_RUNS


def test_check_that_passes_keeps_the_codes():
    run, _ = landscape(4, vdd=1.71)
    check = lambda duty, cap: pa.Result(**{**run(duty, cap).__dict__, "vdd": pa.PEAK_SUPPLY})
    trim = pa.Trim(run, check=check)
    chosen = trim.search()
    assert (chosen.duty_code, chosen.cap_code) in trim.checks


def test_trim_never_chooses_a_code_without_pulses():
    live, _ = landscape(4, peak_at_8=7.0, peak_per_code=0.01)

    def run(duty, cap):
        result = live(duty, cap)
        if duty < 6:
            return pa.Result(**{**result.__dict__, "pout_dbm": -100.0, "drain_efficiency_pct": 0.0,
                                "vds_peak_v": 1.8})
        return result

    chosen = pa.Trim(run).search()
    assert chosen.drain_efficiency_pct >= pa.EFFICIENCY_FLOOR


def test_first_guess_ignores_the_peak_of_a_run_without_pulses():
    live, _ = landscape(4)

    def run(duty, cap):
        result = live(duty, cap)
        if (duty, cap) == (8, 4):
            # pulses lost after start-up: little power, a high start-up peak
            return pa.Result(**{**result.__dict__, "pout_dbm": 6.0, "drain_efficiency_pct": 16.0,
                                "vds_peak_v": 5.4 * 1.8 / pa.PEAK_SUPPLY, "duty_g": 0.2})
        return result

    trim = pa.Trim(run)
    trim.search()
    assert (15, 4) in trim.results
