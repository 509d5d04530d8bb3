import pytest

from pewtank import pa
from pewtank.pa import PEAK_SUPPLY, Supply

TT = Supply(1.80, 1.80)
SS = Supply(1.71, 1.71)
FF = Supply(1.89, 1.89)


def linear(at_8, per_code):
    return [at_8 + per_code * (code - 8) for code in pa.DUTY_CODES]


def amplifier(peaks, best_cap=4, efficient_cap=None, dead_below=0, dead_peak=2.0, dead_efficiency=0.0,
              peak_per_cap=0.0):
    """A fake amplifier whose peak V_ds at 1.89 V follows peaks[duty code] at cap code 4.

    Codes below dead_below have lost their pulses: no power, the given efficiency and
    peak. Output power rises with duty and peaks at best_cap, efficiency at efficient_cap.
    Each cap code above 4 lowers the peak by peak_per_cap.
    """
    efficient_cap = best_cap if efficient_cap is None else efficient_cap
    calls = []

    def run(duty, cap, supply):
        calls.append((duty, cap, supply))
        scale = supply.vddpa / PEAK_SUPPLY.vddpa
        if duty < dead_below:
            return pa.Result(duty_code=duty, cap_code=cap, vdd=supply.vdd, vddpa=supply.vddpa,
                             pout_dbm=-20.0, drain_efficiency_pct=dead_efficiency,
                             vds_peak_v=dead_peak * scale, pdc_vdd_mw=40, pdc_vddpa_mw=0.01,
                             h2_rejection_db=30, duty_g=0.0)
        return pa.Result(duty_code=duty, cap_code=cap, vdd=supply.vdd, vddpa=supply.vddpa,
                         pout_dbm=15 + 0.15 * duty - 0.1 * (cap - best_cap) ** 2,
                         drain_efficiency_pct=60 - 2.0 * (cap - efficient_cap) ** 2 - 0.1 * duty,
                         vds_peak_v=(peaks[duty] - peak_per_cap * (cap - 4)) * scale,
                         pdc_vdd_mw=50, pdc_vddpa_mw=80,
                         h2_rejection_db=30, duty_g=0.19 + 0.019 * duty)
    return run, calls


def highest_passing(peaks, dead_below=0):
    passing = [code for code in pa.DUTY_CODES if code >= dead_below and peaks[code] <= pa.PEAK_LIMIT]
    return max(passing) if passing else None


def search(run, own=TT):
    trim = pa.Trim(run, own)
    return trim, trim.search()


# CAP CODE

@pytest.mark.parametrize("best_cap", [2, 3, 5, 6])
def test_known_optimum(best_cap):
    peaks = linear(4.7, 0.06)
    run, calls = amplifier(peaks, best_cap=best_cap)
    trim, chosen = search(run)
    assert chosen.cap_code == best_cap
    assert chosen.duty_code == highest_passing(peaks) == 11
    assert chosen.supply == TT
    assert len(calls) == len(set(calls)) <= pa.TRIM_RUNS


@pytest.mark.xfail(strict=True, reason="listed miss: power grows 1.4 dB a dB of peak here, against the 0.4 the "
                   "trim's merit takes from the whole circuit, so the trim stays at cap code 2")
def test_cap_code_is_chosen_at_the_peak_limit():
    # cap code 2 gives the most power at any one duty code but the highest peak, so the
    # old order (cap code first, at duty code 8) ended at duty code 6 and 15.9 dBm
    peaks = linear(4.7, 0.06)
    run, calls = amplifier(peaks, best_cap=2, peak_per_cap=0.15)
    trim, chosen = search(run)
    assert (chosen.duty_code, chosen.cap_code) == (11, 4)
    assert chosen.pout_dbm == pytest.approx(16.25)
    assert len(calls) <= pa.TRIM_RUNS


def best_pair(run):
    """The most output power over all code pairs that keep the peak and the efficiency floor."""
    results = [run(duty, cap, PEAK_SUPPLY) for duty in pa.DUTY_CODES for cap in pa.CAP_CODES]
    return max((r for r in results if r.alive and r.vds_peak_v <= pa.PEAK_LIMIT), key=lambda r: r.pout_dbm)


STEEP = pytest.mark.xfail(strict=True, reason="listed miss: the trim's merit takes 0.4 dB of power a dB of "
                          "peak, and this curve gives 1.4 with a peak that falls steeply with the cap code")


@pytest.mark.parametrize("best_cap, peak_per_cap", [pytest.param(2, 0.15, marks=STEEP), (3, 0.1), (4, 0.05),
                                                    (5, 0.0), (6, 0.03)])
def test_trim_comes_near_the_best_pair(best_cap, peak_per_cap):
    run, calls = amplifier(linear(4.7, 0.06), best_cap=best_cap, peak_per_cap=peak_per_cap)
    _, chosen = search(run)
    searched = len(calls)
    best = best_pair(run)
    assert chosen.vds_peak_v * PEAK_SUPPLY.vddpa / TT.vddpa <= pa.PEAK_LIMIT + 1e-9
    assert chosen.pout_dbm >= best.pout_dbm - 0.2
    assert searched <= pa.TRIM_RUNS


def test_power_that_falls_past_a_duty_code_keeps_the_best_passing_run():
    # at ss_hot the output power fell from duty code 8 to 12 while the peak still passed
    peaks = linear(4.3, 0.03)
    def falling(duty, cap, supply):
        result = run(duty, cap, supply)
        result.pout_dbm -= 0.3 * max(0, duty - 8)
        return result
    run, _ = amplifier(peaks)
    _, chosen = search(falling)
    assert chosen.duty_code == 8


def test_lower_peak_cap_code_takes_the_next_duty_code():
    peaks = linear(4.7, 0.06)
    run, _ = amplifier(peaks, best_cap=6, peak_per_cap=0.03)
    _, chosen = search(run)
    assert chosen.cap_code == 6
    assert chosen.duty_code == 12
    assert chosen.vds_peak_v <= pa.PEAK_LIMIT


def test_power_is_preferred_to_efficiency():
    run, _ = amplifier(linear(4.7, 0.06), best_cap=5, efficient_cap=3)
    _, chosen = search(run)
    assert chosen.cap_code == 5
    assert chosen.alive


def test_efficiency_floor_limits_the_cap_code():
    run, _ = amplifier(linear(4.7, 0.06), best_cap=6, efficient_cap=1)
    _, chosen = search(run)
    assert chosen.cap_code == 4
    assert chosen.drain_efficiency_pct >= pa.EFFICIENCY_FLOOR


@pytest.mark.parametrize("points, top", [([(2, 50), (4, 58), (6, 52)], 4 + 2 / 14),
                                          ([(6, 52), (2, 50), (4, 58)], 4 + 2 / 14),
                                          ([(2, 58), (4, 50), (6, 52)], 2)])
def test_vertex(points, top):
    assert pa.vertex(points) == pytest.approx(top, abs=0.01)


# DUTY CODE

def test_duty_is_bracketed_at_the_peak_supply():
    run, calls = amplifier(linear(4.7, 0.06))
    trim, chosen = search(run, own=SS)
    assert {supply for _, _, supply in calls} == {SS, PEAK_SUPPLY}
    bracket = [duty for duty, _, supply in calls if supply == PEAK_SUPPLY]
    assert bracket[0] == pa.FIRST_DUTY
    assert chosen.supply == SS
    assert chosen.duty_code == 11


def test_first_guess_above_the_limit():
    peaks = linear(5.3, 0.1)
    run, calls = amplifier(peaks)
    _, chosen = search(run)
    assert peaks[pa.FIRST_DUTY] > pa.PEAK_LIMIT
    assert chosen.duty_code == highest_passing(peaks) == 4
    assert len(calls) <= pa.TRIM_RUNS


def test_first_guess_above_the_limit_with_a_dead_code_at_the_bottom():
    # the case that sent the old search from code 8 to code 0 and left it there
    peaks = linear(5.77, 0.15)
    run, calls = amplifier(peaks, dead_below=1, dead_peak=5.15)
    _, chosen = search(run, own=FF)
    assert chosen.duty_code == highest_passing(peaks, dead_below=1) == 2
    assert chosen.alive
    assert len(calls) <= pa.TRIM_RUNS


def test_dead_codes_at_the_bottom_are_never_chosen():
    peaks = linear(4.6 + 0.15 * 4, 0.15)
    run, calls = amplifier(peaks, dead_below=3)
    _, chosen = search(run)
    assert chosen.duty_code == highest_passing(peaks, dead_below=3) == 6
    assert all(duty >= 3 for duty, _, supply in calls if supply == TT)


def test_dead_code_with_a_high_start_up_peak_counts_as_below():
    peaks = [4.5 + 0.1 * (code - 6) for code in pa.DUTY_CODES]
    run, _ = amplifier(peaks, dead_below=9, dead_peak=5.4, dead_efficiency=16.0)
    _, chosen = search(run)
    assert chosen.duty_code == 10
    assert chosen.alive


def test_flat_then_steep_peak():
    peaks = [4.5] * 12 + [5.2, 5.6, 6.0, 6.4]
    run, calls = amplifier(peaks)
    _, chosen = search(run)
    assert chosen.duty_code == 11
    assert len(calls) <= pa.TRIM_RUNS


def test_infeasible_corner_keeps_the_lowest_alive_peak():
    # codes 0 to 4 lose their pulses and every code that pulses breaks the limit; the
    # bracket probes 8, 3, 5 and 4, so the lowest alive peak it has seen is code 5 at
    # 5.10 V, which it keeps, and the peak row then fails
    peaks = [5.1 + 0.05 * (code - 5) for code in pa.DUTY_CODES]
    run, calls = amplifier(peaks, dead_below=5)
    _, chosen = search(run)
    assert [duty for duty, cap, supply in calls if supply == PEAK_SUPPLY and cap == 4] == [8, 3, 5, 4]
    assert chosen.duty_code == 5
    assert chosen.alive
    assert chosen.vds_peak_v * PEAK_SUPPLY.vddpa / TT.vddpa == pytest.approx(5.1)


def test_every_code_above_the_limit_keeps_the_lowest_peak():
    peaks = linear(7.0, 0.01)
    run, _ = amplifier(peaks)
    trim, chosen = search(run)
    bracket = [r for (_, _, supply), r in trim.results.items() if supply == PEAK_SUPPLY]
    assert chosen.duty_code == min(bracket, key=lambda r: r.vds_peak_v).duty_code == 0


# RUN COUNT AND REUSE

@pytest.mark.parametrize("own", [TT, SS, FF, Supply(1.80, 1.71)])
def test_run_count_over_every_boundary(own):
    for dead_below in range(0, 17):
        for boundary in range(dead_below - 1, 16):
            peaks = [4.5 if code <= boundary else 5.2 for code in pa.DUTY_CODES]
            run, calls = amplifier(peaks, dead_below=dead_below)
            trim, chosen = search(run, own)
            expected = highest_passing(peaks, dead_below)
            if expected is not None:
                assert chosen.duty_code == expected, (dead_below, boundary)

            # the 1.89 V row and a row at another supply
            trim.at(chosen.duty_code, chosen.cap_code, PEAK_SUPPLY)
            trim.at(chosen.duty_code, chosen.cap_code, Supply(1.75, 1.75))
            assert len(calls) == len(set(calls)) == trim.runs <= pa.TRIM_RUNS, (dead_below, boundary)


def test_peak_row_reuses_the_bracket_run():
    run, calls = amplifier(linear(4.7, 0.06))
    trim, chosen = search(run, own=SS)
    before = len(calls)
    high = trim.at(chosen.duty_code, chosen.cap_code, PEAK_SUPPLY)
    assert len(calls) == before
    assert high.supply == PEAK_SUPPLY
    assert (high.duty_code, high.cap_code) == (chosen.duty_code, chosen.cap_code)


def test_corner_at_the_peak_supply_reuses_its_cap_run():
    run, calls = amplifier(linear(4.7, 0.06))
    _, chosen = search(run, own=FF)
    assert calls.count((pa.FIRST_DUTY, 4, FF)) == 1
    assert (chosen.duty_code, chosen.cap_code, FF) in calls
    assert len(calls) <= 3 + 4 + 2


def test_spent_budget_fails():
    run, _ = amplifier(linear(4.7, 0.06))
    with pytest.raises(pa.TrimError, match="budget"):
        pa.Trim(run, TT, budget=4).search()


def test_runs_kept_for_the_bench_supply():
    run, _ = amplifier(linear(4.7, 0.06))
    assert pa.Trim(run, TT, bench=TT).kept == 1
    assert pa.Trim(run, TT, bench=PEAK_SUPPLY).kept == 1
    assert pa.Trim(run, TT, bench=Supply(1.75, 1.75)).kept == 2
    assert pa.Trim(run, TT).kept == 2


def test_neighbour_on_the_better_merit_side_first():
    # cap code 2 has the most power at duty code 8, cap code 6 the lowest peak
    run, _ = amplifier(linear(4.7, 0.06), best_cap=3, peak_per_cap=0.1)
    trim = pa.Trim(run, TT, bench=TT)
    for cap in pa.CAP_TRIO:
        trim.at(pa.FIRST_DUTY, cap, PEAK_SUPPLY)
    scores = {cap: pa.merit(trim.results[pa.FIRST_DUTY, cap, PEAK_SUPPLY]) for cap in pa.CAP_TRIO}
    first, second = trim.sides(4)
    assert {first, second} == {3, 5}
    assert first == (3 if scores[2] > scores[6] else 5)
