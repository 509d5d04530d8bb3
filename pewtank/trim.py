"""Choice of the duty and cap codes: the model's search over every pair, then transistor runs at the peak supply."""

PEAK_LIMIT = 4.9          # highest peak V_ds that the trim accepts at the peak supply
EFFICIENCY_FLOOR = 40.0   # drain efficiency a trimmed point must keep, above the 30 % row
DUTY_CODES = range(16)
CAP_CODES = range(8)
CONFIRM_RUNS = 4          # transistor runs at the peak supply


class TrimError(RuntimeError):
    pass


# MODEL SEARCH

def feasible(own, peak):
    """Pairs whose model peak at the peak supply and model efficiency at the own supply both pass."""
    return [pair for pair in sorted(own)
            if pair in peak and peak[pair].vds_peak_v <= PEAK_LIMIT
            and own[pair].drain_efficiency_pct >= EFFICIENCY_FLOOR]


def model_choice(own, peak):
    """The pair of the most model output power at the own supply among the feasible ones.

    own and peak map (duty code, cap code) to model figures at the corner's own supply
    and at the peak supply. Powers within 0.01 dB count as equal, and the lower peak,
    then the lower duty code and then the lower cap code win.
    """
    pairs = feasible(own, peak)
    if not pairs:
        raise TrimError(f"no code pair keeps the model's peak at most {PEAK_LIMIT} V "
                        f"with drain efficiency of {EFFICIENCY_FLOOR} % or more")
    return max(pairs, key=lambda pair: (round(own[pair].pout_dbm, 2), -round(peak[pair].vds_peak_v, 3),
                                        -pair[0], -pair[1]))


def duty_range(duty):
    """Three duty codes around the model's choice, kept inside the code range."""
    low = min(max(duty - 1, DUTY_CODES[0]), DUTY_CODES[-1] - 2)
    return range(low, low + 3)


# TRANSISTOR RUNS

def alive(result):
    return result.drain_efficiency_pct >= EFFICIENCY_FLOOR


def passes(result):
    return alive(result) and result.vds_peak_v <= PEAK_LIMIT


class Confirm:
    """Transistor runs at the peak supply that settle the duty code at the model's cap code.

    The first run takes the model's duty code, the middle of its three-code range away
    from the ends of the code range. While the runs pass,
    the next code up is tried, and while they break the peak, the next code down, past the
    range's ends where needed, because the model can miss the peak by a code or two. A run
    below the efficiency floor has lost its pulses and its peak is only a start-up peak, so
    it counts as passing for the direction and is never chosen. The passing run of the most
    power is kept.
    """

    def __init__(self, run, budget=CONFIRM_RUNS):
        self.run = run
        self.budget = budget
        self.results = {}

    def at(self, duty, cap):
        if (duty, cap) not in self.results:
            self.results[duty, cap] = self.run(duty, cap)
        return self.results[duty, cap]

    def search(self, duty, cap):
        code = duty
        step = None
        while len(self.results) < self.budget and code in DUTY_CODES:
            result = self.at(code, cap)
            over = alive(result) and result.vds_peak_v > PEAK_LIMIT
            direction = -1 if over else 1
            if step is not None and direction != step:
                break
            step = direction
            code += step

        runs = list(self.results.values())
        passing = [r for r in runs if passes(r)]
        if passing:
            return max(passing, key=lambda r: (round(r.pout_dbm, 2), -r.duty_code))

        # nothing passes, so the peak row will fail; keep the lowest peak that still pulses
        pulsing = [r for r in runs if alive(r)]
        if pulsing:
            return min(pulsing, key=lambda r: (r.vds_peak_v, r.duty_code))
        return max(runs, key=lambda r: (r.drain_efficiency_pct, -r.duty_code))
