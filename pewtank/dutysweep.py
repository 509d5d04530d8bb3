"""Duty figures of the duty bench, from the gate waveform that its deck wrote."""

import os
import sys
from pathlib import Path

from pewtank import measure

PERIOD = 1 / 2.4e9
READ_PERIODS = 3             # the last periods of each code
CODES = 16
LOOKBACK = 10e-9            # VDDG must hold still over this span before the first reading
GATE = "v(xpa.xcore.g)"
VDDG = "v(xpa.xcore.xfinal.vddg)"
CODE_BIT = "v(duty0_src)"    # bit 0 toggles at every code change


def windows(time, bit, vdd):
    """Start of the reading window of each code, from the edges of code bit 0."""
    rising, falling = measure.crossings(time, bit, vdd / 2)
    changes = sorted(rising + falling)
    if len(changes) != CODES - 1:
        raise measure.MeasureError(f"code bit 0 changes {len(changes)} times, not {CODES - 1}")
    ends = changes + [time[-1]]
    return [end - READ_PERIODS * PERIOD for end in ends]


def settling(time, vddg, first):
    """Movement of VDDG's one-period mean over the LOOKBACK before the first reading.

    Later codes load the header and move VDDG by its drop, which is not settling, so
    only the hold is judged.
    """
    if first - LOOKBACK < time[0]:
        raise measure.MeasureError(f"the hold is shorter than {LOOKBACK:.3g} s, too short to judge VDDG")
    before = measure.mean(time, vddg, first - LOOKBACK, first - LOOKBACK + PERIOD)
    return float(abs(measure.mean(time, vddg, first, first + PERIOD) - before))


def sweep(data, vdd):
    time = data["time"]
    starts = windows(time, data[CODE_BIT], vdd)
    codes = [measure.duty_per_period(time, data[GATE], vdd / 2, start, PERIOD, READ_PERIODS)
             for start in starts]
    summary = measure.duty_summary(codes)
    summary["vddg_drift"] = settling(time, data[VDDG], starts[0]) / vdd
    return summary


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = measure.read_wrdata(folder / "duty.txt", [GATE, VDDG, CODE_BIT])
        summary = sweep(data, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"dutysweep: {error}") from error

    for code, duty in enumerate(summary["means"]):
        print(f"# code {code:2d}: duty {duty:.4f}")
    print(f"duty_min = {summary['duty_min']:.4f}")
    print(f"duty_max = {summary['duty_max']:.4f}")
    print(f"step_min = {summary['step_min']:.4f}")
    print(f"step_max_in_range = {summary['step_max_in_range']:.4f}")
    print(f"codes_pulsing = {summary['codes_pulsing']}")
    print(f"duty_spread_max = {summary['spread_max']:.4f}")
    print(f"vddg_drift_pct = {100 * summary['vddg_drift']:.3f}")


if __name__ == "__main__":
    sys.exit(main())
