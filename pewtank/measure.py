"""Waveform measurements of the benches: duty, harmonic power, peaks, edges and supply power."""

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


def peak_to_peak(time, value, start, stop):
    _, v = _window(time, value, start, stop)
    return float(np.max(v) - np.min(v))


def mean_drift(time, value, start, period):
    """Movement of the one-period mean from the period at start to the last period of the run."""
    end = time[-1]
    if end - start < 2 * period:
        raise MeasureError(f"the run holds less than two periods after {start:.4g} s, too few for a drift")
    first = mean(time, value, start, start + period)
    return float(abs(mean(time, value, end - period, end) - first))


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


# EDGES

def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError(f"a waveform needs two equal columns of two samples or more, "
                           f"not {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform has a time column that does not rise")
    return time, value


def crossings(time, value, level):
    """Interpolated times at which the signal rises through the level and falls through it."""
    time, value = _checked(time, value)
    above = value >= level
    rising, falling = [], []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        a, b = value[k], value[k + 1]
        at = float(time[k] + (level - a) / (b - a) * (time[k + 1] - time[k]))
        (rising if b > a else falling).append(at)
    return rising, falling


def longest_high(time, value, level, start=None, stop=None):
    """Longest continuous time that the signal spends at or above the level."""
    time, value = _checked(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    t, v = _window(time, value, start, stop)
    rising, falling = crossings(t, v, level)
    edges = sorted([(at, True) for at in rising] + [(at, False) for at in falling])
    longest = 0.0
    since = start if v[0] >= level else None
    for at, up in edges:
        if up:
            since = at
        elif since is not None:
            longest = max(longest, at - since)
            since = None
    if since is not None:
        longest = max(longest, stop - since)
    return longest


def rise_time(time, value, low, high, start):
    """Time from the first rise through low after start to the first rise through high after that."""
    time, value = _checked(time, value)
    if not low < high:
        raise MeasureError(f"rise time needs low below high, not {low} and {high}")
    t, v = _window(time, value, start, time[-1])
    if v[0] >= low:
        raise MeasureError(f"the signal is already at {v[0]:.4g}, above {low:.4g}, at {start:.4g} s")
    begin = crossings(t, v, low)[0]
    if not begin:
        raise MeasureError(f"the signal never rises through {low:.4g}")
    end = [at for at in crossings(t, v, high)[0] if at >= begin[0]]
    if not end:
        raise MeasureError(f"the signal never rises through {high:.4g}")
    return end[0] - begin[0]


def clock_stop(time, value, level):
    """Start of the one long gap between clock edges, and the first rising edge after it.

    The gap starts at a rising edge when the clock is held high and at a falling edge
    when it is held low. It must be at least three times as long as any other gap.
    """
    rising, falling = crossings(time, value, level)
    edges = np.array(sorted(rising + falling))
    if len(edges) < 4:
        raise MeasureError(f"the clock has {len(edges)} edges, too few to find a stop")
    gaps = np.diff(edges)
    order = np.argsort(gaps)
    longest, next_longest = gaps[order[-1]], gaps[order[-2]]
    if longest < 3 * next_longest:
        raise MeasureError(f"the clock has no stop: its longest gap is {longest:.4g} s "
                           f"against {next_longest:.4g} s")
    gap = order[-1]
    resume = [at for at in rising if at >= edges[gap + 1]]
    if not resume:
        raise MeasureError("the clock never rises again after its stop")
    return float(edges[gap]), resume[0]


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


def spread(values):
    if len(values) == 0:
        raise MeasureError("a spread needs at least one value")
    return float(max(values) - min(values))


def duty_summary(codes, low=0.30, high=0.45):
    """Figures of a duty sweep from per-period duties of codes 0, 1, 2 ...

    codes is a list whose entry k holds the per-period duties of code k. The lowest
    duty is taken only over codes that pulse in every period, so codes that swallow
    their pulses cannot pass a lower bound. A code that lost a pulse counts with its
    mean duty in the steps, so monotonicity is still judged on every code. The
    spread is the largest difference between the periods of one pulsing code.
    """
    if len(codes) < 2:
        raise MeasureError("a duty sweep needs at least two codes")
    means = [float(np.mean(periods)) for periods in codes]
    pulsing = [mean_duty for mean_duty, periods in zip(means, codes) if pulses_in_every_period(periods)]
    spreads = [spread(periods) for periods in codes if pulses_in_every_period(periods)]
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
        "spread_max": max(spreads),
        "means": means,
    }


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)
