from dataclasses import dataclass

import pytest

from pewtank import trim


@dataclass
class Figures:
    duty_code: int
    cap_code: int
    pout_dbm: float
    drain_efficiency_pct: float
    vds_peak_v: float


def grid(power, peak, efficiency=lambda duty, cap: 50.0):
    """Model figures of every pair from functions of the two codes."""
    return {(duty, cap): Figures(duty, cap, power(duty, cap), efficiency(duty, cap), peak(duty, cap))
            for duty in trim.DUTY_CODES for cap in trim.CAP_CODES}


def peak_of(duty, cap):
    return 4.05 + 0.1 * duty - 0.1 * cap


def power_of(duty, cap):
    return 14.0 + 0.15 * duty - 0.2 * (cap - 5) ** 2


# MODEL SEARCH

def test_known_optimum():
    own = grid(power_of, lambda d, c: 0.0)
    peak = grid(power_of, peak_of)
    # cap code 5 allows duty code 13 (15.95 dBm), 6 allows 14 (15.90 dBm) and 7 allows 15 (15.45 dBm)
    assert trim.model_choice(own, peak) == (13, 5)
    peak = grid(power_of, lambda d, c: 4.05 + 0.1 * d - 0.02 * c)
    assert trim.model_choice(own, peak) == (9, 5)


def test_tie_takes_the_lower_peak_then_the_lower_codes():
    own = grid(lambda d, c: 16.0, lambda d, c: 0.0)
    peak = grid(lambda d, c: 16.0, lambda d, c: 4.5 + 0.01 * abs(c - 3))
    assert trim.model_choice(own, peak) == (0, 3)
    peak = grid(lambda d, c: 16.0, lambda d, c: 4.5)
    assert trim.model_choice(own, peak) == (0, 0)


def test_power_within_a_hundredth_of_a_db_is_a_tie():
    own = grid(lambda d, c: 16.0 + (0.004 if (d, c) == (12, 2) else 0.0), lambda d, c: 0.0)
    peak = grid(lambda d, c: 16.0, lambda d, c: 4.2 + 0.01 * d)
    assert trim.model_choice(own, peak) == (0, 0)


def test_efficiency_floor_excludes_pairs():
    own = grid(power_of, lambda d, c: 0.0, efficiency=lambda d, c: 35.0 if c >= 5 else 55.0)
    peak = grid(power_of, lambda d, c: 4.0)
    duty, cap = trim.model_choice(own, peak)
    assert cap == 4 and duty == 15


def test_infeasible_corner_fails():
    own = grid(power_of, lambda d, c: 0.0)
    peak = grid(power_of, lambda d, c: 5.0)
    with pytest.raises(trim.TrimError, match="no code pair"):
        trim.model_choice(own, peak)
    own = grid(power_of, lambda d, c: 0.0, efficiency=lambda d, c: 20.0)
    peak = grid(power_of, lambda d, c: 4.0)
    with pytest.raises(trim.TrimError):
        trim.model_choice(own, peak)


def test_peak_is_read_at_the_peak_supply():
    own = grid(power_of, lambda d, c: 5.5)
    peak = grid(power_of, peak_of)
    assert trim.model_choice(own, peak) == (13, 5)


@pytest.mark.parametrize("duty, codes", [(8, (7, 8, 9)), (0, (0, 1, 2)), (15, (13, 14, 15))])
def test_duty_range(duty, codes):
    assert tuple(trim.duty_range(duty)) == codes


# TRANSISTOR RUNS

def transistors(peaks, power=lambda d: 15 + 0.1 * d, dead_below=0, calls=None):
    calls = [] if calls is None else calls

    def run(duty, cap):
        calls.append((duty, cap))
        if duty < dead_below:
            return Figures(duty, cap, -10.0, 1.0, 1.89)
        return Figures(duty, cap, power(duty), 50.0, peaks[duty])
    return run, calls


def line(at, per_code):
    return [at + per_code * (code - 8) for code in trim.DUTY_CODES]


@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_model_peak_off_by_two_codes(offset):
    # the transistors pass up to duty code 8 + offset, and the model chose 8
    peaks = line(4.85 - 0.1 * offset, 0.1)
    run, calls = transistors(peaks)
    chosen = trim.Confirm(run).search(8, 3)
    assert chosen.duty_code == 8 + offset
    assert len(calls) <= trim.CONFIRM_RUNS
    assert all(cap == 3 for _, cap in calls)


def test_model_off_by_four_codes_keeps_the_lowest_peak_it_reached():
    peaks = line(4.85 + 0.4, 0.1)
    run, calls = transistors(peaks)
    chosen = trim.Confirm(run).search(8, 3)
    assert len(calls) == trim.CONFIRM_RUNS
    assert chosen.vds_peak_v > trim.PEAK_LIMIT
    assert chosen.duty_code == 5


def test_top_code_stops_at_the_end_of_the_range():
    run, calls = transistors(line(4.0, 0.05))
    chosen = trim.Confirm(run).search(15, 2)
    assert chosen.duty_code == 15 and calls == [(15, 2)]


def test_power_that_falls_past_a_duty_code_keeps_the_best_passing_run():
    run, calls = transistors(line(4.5, 0.05), power=lambda d: 16 - 0.05 * (d - 9) ** 2)
    chosen = trim.Confirm(run).search(9, 4)
    assert chosen.duty_code == 9
    assert len(calls) == trim.CONFIRM_RUNS


def test_dead_code_counts_as_passing_and_is_never_chosen():
    run, calls = transistors(line(4.6, 0.1), dead_below=6)
    chosen = trim.Confirm(run).search(5, 1)
    assert calls == [(5, 1), (6, 1), (7, 1), (8, 1)]
    assert chosen.duty_code == 8


def test_every_run_dead_keeps_the_most_efficient():
    run, calls = transistors(line(4.0, 0.1), dead_below=16)
    chosen = trim.Confirm(run).search(8, 0)
    assert len(calls) == trim.CONFIRM_RUNS
    assert chosen.duty_code == 8
