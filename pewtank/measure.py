"""Waveform measurements of the benches: duty, harmonic power, peaks and supply power."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a waveform")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} lacks the vectors {missing}; it has {header}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not numeric: {' '.join(fields)}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return {"time": time, **{name: data[:, header.index(name.lower())] for name in names}}


# INTEGRALS OVER A WINDOW

def _window(time, value, start, stop):
    """Samples inside [start, stop] with both ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def mean(time, value, start, stop):
    t, v = _window(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def peak(time, value, start=None, stop=None):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    _, v = _window(time, value, start, stop)
    return float(np.max(v))


def harmonic(time, value, frequency, order, start, periods):
    """Complex amplitude of one harmonic over whole periods of the carrier."""
    if periods < 1 or periods != int(periods):
        raise MeasureError(f"need a whole number of periods, not {periods}")
    stop = start + periods / frequency
    t, v = _window(time, value, start, stop)

    # resample finely so the trapezoid rule is exact enough for the tenth harmonic
    grid = np.linspace(start, stop, int(periods) * 400 + 1)
    samples = np.interp(grid, t, v)
    phasor = np.exp(-2j * math.pi * order * frequency * grid)
    return 2 * np.trapezoid(samples * phasor, grid) / (stop - start)


def harmonic_power(time, value, frequency, order, start, periods, load):
    """Power of one harmonic of a voltage across a resistive load."""
    amplitude = abs(harmonic(time, value, frequency, order, start, periods))
    return amplitude**2 / (2 * load)


def supply_power(time, voltage, current, start, stop):
    """Average power delivered by a supply whose current flows out of its positive pin."""
    return mean(time, voltage * current, start, stop)


# DUTY RATIO

def duty_per_period(time, value, level, start, period, count):
    """Share of each period that the signal spends above the level.

    A period in which the signal never crosses the level gives 0 or 1, so a runt
    pulse reads as duty 0 and the measure stays defined.
    """
    duties = []
    for index in range(count):
        begin = start + index * period
        t, v = _window(time, value, begin, begin + period)
        high = 0.0
        for k in range(len(t) - 1):
            a, b = v[k] - level, v[k + 1] - level
            span = t[k + 1] - t[k]
            if a >= 0 and b >= 0:
                high += span
            elif a > 0 or b > 0:
                share = max(a, b) / (abs(a) + abs(b))
                high += span * share
        duties.append(high / period)
    return duties


def pulses_in_every_period(duties):
    return all(0 < duty < 1 for duty in duties)


def duty_summary(codes, low=0.30, high=0.45):
    """Figures of a duty sweep from per-period duties of codes 0, 1, 2 ...

    codes is a list whose entry k holds the per-period duties of code k. The lowest
    duty is taken only over codes that pulse in every period, so codes that swallow
    their pulses cannot pass a lower bound. A code that lost a pulse counts with its
    mean duty in the steps, so monotonicity is still judged on every code.
    """
    if len(codes) < 2:
        raise MeasureError("a duty sweep needs at least two codes")
    means = [float(np.mean(periods)) for periods in codes]
    pulsing = [mean_duty for mean_duty, periods in zip(means, codes) if pulses_in_every_period(periods)]
    steps = [b - a for a, b in zip(means, means[1:])]
    in_range = [b - a for a, b in zip(means, means[1:]) if max(a, b) >= low and min(a, b) <= high]
    if not pulsing:
        raise MeasureError("no code pulses in every period")
    if not in_range:
        raise MeasureError(f"no code step reaches {low} to {high}")
    return {
        "duty_min": min(pulsing),
        "duty_max": max(means),
        "step_min": min(steps),
        "step_max_in_range": max(in_range),
        "codes_pulsing": len(pulsing),
        "means": means,
    }


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)
