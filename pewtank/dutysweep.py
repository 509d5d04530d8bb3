"""Duty figures of the duty bench, from the gate waveform that its deck wrote."""

import os
import sys
from pathlib import Path

from pewtank import measure

PERIOD = 1 / 2.4e9
HOLD = 40e-9                 # code 0 with EN high, so the soft start has settled before the first reading
PERIODS_PER_CODE = 6
READ_PERIODS = 3             # the last periods of each code
CODES = 16


def windows():
    """Start of the reading window of each code."""
    segment = PERIODS_PER_CODE * PERIOD
    starts = [HOLD - READ_PERIODS * PERIOD]
    for code in range(1, CODES):
        starts.append(HOLD + code * segment - READ_PERIODS * PERIOD)
    return starts


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "duty.txt", ["v(xpa.xcore.g)", "v(xpa.xcore.xduty.ramp)"])
    time = data["time"]
    gate = data["v(xpa.xcore.g)"]
    codes = [measure.duty_per_period(time, gate, vdd / 2, start, PERIOD, READ_PERIODS)
             for start in windows()]
    summary = measure.duty_summary(codes)

    ramp = data["v(xpa.xcore.xduty.ramp)"]
    first = windows()[0]
    drift = abs(ramp[-1] - measure.mean(time, ramp, first, first + PERIOD)) / vdd

    for code, duty in enumerate(summary["means"]):
        print(f"# code {code:2d}: duty {duty:.4f}")
    print(f"duty_min = {summary['duty_min']:.4f}")
    print(f"duty_max = {summary['duty_max']:.4f}")
    print(f"step_min = {summary['step_min']:.4f}")
    print(f"step_max_in_range = {summary['step_max_in_range']:.4f}")
    print(f"codes_pulsing = {summary['codes_pulsing']}")
    print(f"ramp_drift_pct = {100 * drift:.3f}")


if __name__ == "__main__":
    sys.exit(main())
