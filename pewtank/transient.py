"""Figures of the stopped-clock and enable benches, from the waveforms that their decks wrote.

The pulses are meant to go on while VDDG ramps down after EN falls, so the enable bench
judges G only over the last 10 ns with EN low, when VDDG is down and the clamp alone
holds G low.
"""

import math
import os
import sys
from pathlib import Path

from pewtank import measure

F0 = 2.4e9
PERIOD = 1 / F0
LOAD = 50.0
WINDOW_PERIODS = 12
RECOVERY_DELAY = 40e-9
GATE_LOW_WINDOW = 10e-9

GATE = "v(xpa.xcore.g)"
SWITCH = "v(xpa.sw)"
OUTPUT = "v(rfout)"
CLOCK = "v(clk_src)"
ENABLE = "v(en_src)"


def stopped_clock(data, vdd):
    time = data["time"]
    stop, resume = measure.clock_stop(time, data[CLOCK], vdd / 2)
    before = measure.harmonic_power(time, data[OUTPUT], F0, 1, stop - WINDOW_PERIODS * PERIOD,
                                    WINDOW_PERIODS, LOAD)
    after = measure.harmonic_power(time, data[OUTPUT], F0, 1, resume + RECOVERY_DELAY, WINDOW_PERIODS, LOAD)
    if before <= 0 or after <= 0:
        raise measure.MeasureError(f"no output power to compare ({before:.3g} W before, {after:.3g} W after)")
    return {
        "on_time_max_ns": 1e9 * measure.longest_high(time, data[GATE], vdd / 2),
        "vds_peak_v": measure.peak(time, data[SWITCH]),
        "pout_recovery_db": 10 * math.log10(after / before),
    }


def enable(data, vdd):
    time = data["time"]
    rising, falling = measure.crossings(time, data[ENABLE], vdd / 2)
    if not falling:
        raise measure.MeasureError("EN never falls")
    again = [at for at in rising if at > falling[0]]
    if not again:
        raise measure.MeasureError("EN never rises again after it falls")
    if again[0] - falling[0] < GATE_LOW_WINDOW:
        raise measure.MeasureError(f"EN is low for {again[0] - falling[0]:.3g} s, less than the window on G")
    return {
        "vds_peak_v": measure.peak(time, data[SWITCH]),
        "g_low_max_v": measure.peak(time, data[GATE], again[0] - GATE_LOW_WINDOW, again[0]),
    }


BENCHES = {
    "stopped_clock": ("stopclk.txt", [OUTPUT, SWITCH, GATE, CLOCK], stopped_clock),
    "enable": ("enable.txt", [SWITCH, GATE, ENABLE], enable),
}


def main(argv=sys.argv[1:]):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"transient: name one bench of {', '.join(BENCHES)}")
    wave, names, figures = BENCHES[argv[0]]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = measure.read_wrdata(folder / wave, names)
        values = figures(data, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"transient: {error}") from error
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
