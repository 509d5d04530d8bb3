"""Trim and measure the whole amplifier at one corner, as the sign-off bench pa."""

import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pewtank import measure

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pewtank.limits.toml"

F0 = 2.4e9
PERIOD = 1 / F0
LOAD = 50.0
SETTLE = 55e-9           # EN rises at t = 0; the VDDG ramp and the feed resonance settle inside this
MEASURED_PERIODS = 12
STOP_MARGIN = 20e-12      # the run ends past the last measured period, so rounding never cuts it
PEAK_LIMIT = 4.9         # highest peak V_ds that the trim accepts at the peak supply
EFFICIENCY_FLOOR = 40.0  # drain efficiency a trimmed point must keep, above the 30 % row
TRIM_RUNS = 10
DUTY_CODES = range(16)
CAP_CODES = range(8)
CAP_TRIO = (2, 4, 6)
FIRST_DUTY = 8           # duty code of the cap-code runs, also the first duty code bracketed
POWER_PER_PEAK = 0.4     # dB of output power for each dB of peak, along the duty code

DECK = """\
pewtank whole circuit, duty code {duty}, cap code {cap}
.include {header}
.include {netlist}
.include {root}/spice/pewtank_core.spice
.include {root}/spice/pewtank.spice

* SUPPLIES
* pad, bond wire and package
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond 0.1
Lvdd vdd_bond vdd 0.5n
Vvddpa vddpa_src 0 {vddpa}
Rvddpa vddpa_src vddpa_bond 0.05
Lvddpa vddpa_bond vddpa 0.5n

* CLOCK, ENABLE AND CODES
Vclk clk_src 0 pulse(0 {vdd} 0 30p 30p {half:.6e} {period:.6e})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 100p {vdd})
Ren en_src en 1k
{codes}

Xpa clk en duty0 duty1 duty2 duty3 ctrim0 ctrim1 ctrim2 rfout vdd vddpa 0 pewtank
Rload rfout 0 {load}

.options method=gear maxord=2
* A 3 ps largest step read the peak 0.25 % below a 2 ps one in the stopped-clock bench;
* 20 ps read it 1.5 % low, so the step is kept short for the peak row
.tran 2p {stop:.6e} 0 3p
.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {wave} {vectors}
quit
.endc
.end
"""

# the same ngspice settings as the sign-off decks get
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

VDDG = "v(xpa.xcore.xfinal.vddg)"
FLOATING = [f"v(xpa.xcore.xbank.{node})" for node in ("f0", "f1a", "f1b", "f2a", "f2b", "f2c", "f2d")]
VECTORS = ["v(rfout)", "v(xpa.sw)", "v(xpa.xcore.g)", "v(vdd_src)", "v(vddpa_src)", "i(vvdd)", "i(vvddpa)",
           "v(vdd)", VDDG, *FLOATING]


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Supply:
    vdd: float
    vddpa: float

    def __post_init__(self):
        object.__setattr__(self, "vdd", round(float(self.vdd), 4))
        object.__setattr__(self, "vddpa", round(float(self.vddpa), 4))

    def __str__(self):
        return f"VDD {self.vdd} V, VDDPA {self.vddpa} V"


PEAK_SUPPLY = Supply(1.89, 1.89)  # the peak row is judged with both supplies here


@dataclass
class Result:
    duty_code: int
    cap_code: int
    vdd: float
    vddpa: float
    pout_dbm: float
    drain_efficiency_pct: float
    vds_peak_v: float
    pdc_vdd_mw: float
    pdc_vddpa_mw: float
    h2_rejection_db: float
    duty_g: float
    bank_float_min_v: float = 0.0
    duty_spread: float = 0.0
    vdd_ripple_pct: float = 0.0
    vddg_rise_ns: float = 0.0

    @property
    def supply(self):
        return Supply(self.vdd, self.vddpa)

    @property
    def pdc_total_mw(self):
        return self.pdc_vdd_mw + self.pdc_vddpa_mw

    @property
    def pout_over_pdc_pct(self):
        return 100 * 10 ** (self.pout_dbm / 10) / self.pdc_total_mw

    @property
    def alive(self):
        return self.drain_efficiency_pct >= EFFICIENCY_FLOOR


def corner_supply(corner, limits=LIMITS):
    """The corner's own VDD and VDDPA, read from the locked limits by corner name."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table["corner"]:
        if entry["name"] == corner:
            vddpa = entry.get("params", {}).get("vddpa")
            if vddpa is None:
                raise SystemExit(f"pa: corner {corner} in {Path(limits).name} gives no vddpa")
            return Supply(entry["vdd"], vddpa)
    raise SystemExit(f"pa: corner {corner} is not in {Path(limits).name}")


def bench_supply(environment=os.environ):
    missing = [name for name in ("SIGNOFF_VDD", "SIGNOFF_VDDPA") if name not in environment]
    if missing:
        raise SystemExit(f"pa: {' and '.join(missing)} not set")
    return Supply(environment["SIGNOFF_VDD"], environment["SIGNOFF_VDDPA"])


# WHOLE-CIRCUIT RUN

def code_sources(duty, cap, vdd):
    lines = []
    for bit in range(4):
        level = vdd if duty >> bit & 1 else 0
        lines.append(f"Vduty{bit} duty{bit}_src 0 {level}\nRduty{bit} duty{bit}_src duty{bit} 1k")
    for bit in range(3):
        level = vdd if cap >> bit & 1 else 0
        lines.append(f"Vctrim{bit} ctrim{bit}_src 0 {level}\nRctrim{bit} ctrim{bit}_src ctrim{bit} 1k")
    return "\n".join(lines)


def run_name(duty, cap, supply):
    name = f"pa_d{duty}_c{cap}_{supply.vdd:.2f}"
    if supply.vddpa != supply.vdd:
        name += f"_vddpa{supply.vddpa:.2f}"
    return name


def deck(duty, cap, supply, header, netlist, wave):
    return DECK.format(duty=duty, cap=cap, header=header, netlist=netlist, root=ROOT,
                       vdd=supply.vdd, vddpa=supply.vddpa, half=PERIOD / 2 - 30e-12, period=PERIOD,
                       codes=code_sources(duty, cap, supply.vdd), load=LOAD,
                       stop=SETTLE + MEASURED_PERIODS * PERIOD + STOP_MARGIN, wave=wave, vectors=" ".join(VECTORS))


def simulate(folder, duty, cap, supply):
    """One whole-circuit run; returns its figures."""
    name = run_name(duty, cap, supply)
    wave = folder / f"{name}.txt"
    (folder / f"{name}.sp").write_text(deck(duty, cap, supply, os.environ["SIGNOFF_HEADER"],
                                            os.environ["SIGNOFF_NETLIST"], wave.name))
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise SystemExit(f"pa: ngspice failed on {name}.sp (exit {status.returncode}), see {log.name}")
    try:
        data = measure.read_wrdata(wave, VECTORS)
        return figures(data, duty, cap, supply)
    except measure.MeasureError as error:
        raise SystemExit(f"pa: {name}: {error}, see {log.name}") from error


def figures(data, duty, cap, supply):
    time = data["time"]
    start = SETTLE
    stop = start + MEASURED_PERIODS * PERIOD
    first = measure.harmonic_power(time, data["v(rfout)"], F0, 1, start, MEASURED_PERIODS, LOAD)
    second = measure.harmonic_power(time, data["v(rfout)"], F0, 2, start, MEASURED_PERIODS, LOAD)
    pdc_vdd = measure.supply_power(time, data["v(vdd_src)"], -data["i(vvdd)"], start, stop)
    pdc_vddpa = measure.supply_power(time, data["v(vddpa_src)"], -data["i(vvddpa)"], start, stop)
    if pdc_vdd <= 0:
        raise SystemExit(f"pa: the driver supply delivers no power ({pdc_vdd} W)")

    # a code that swallows every pulse leaves VDDPA idle; the trim then sees no efficiency
    idle = pdc_vddpa < 1e-4
    duties = measure.duty_per_period(time, data["v(xpa.xcore.g)"], supply.vdd / 2, start, PERIOD,
                                     MEASURED_PERIODS)

    # VDDG rise against its settled mean, from EN rising at t = 0
    vddg = data[VDDG]
    settled = measure.mean(time, vddg, start, stop)
    rise = measure.rise_time(time, vddg, 0.1 * settled, 0.9 * settled, time[0])

    return Result(
        duty_code=duty,
        cap_code=cap,
        vdd=supply.vdd,
        vddpa=supply.vddpa,
        pout_dbm=measure.dbm(first),
        drain_efficiency_pct=0.0 if idle else 100 * first / pdc_vddpa,
        vds_peak_v=measure.peak(time, data["v(xpa.sw)"]),
        pdc_vdd_mw=1e3 * pdc_vdd,
        pdc_vddpa_mw=1e3 * pdc_vddpa,
        h2_rejection_db=10 * math.log10(first / second) if second > 0 else 200.0,
        duty_g=sum(duties) / len(duties),
        bank_float_min_v=min(-measure.peak(time, -data[node]) for node in FLOATING),
        duty_spread=measure.spread(duties),
        vdd_ripple_pct=100 * measure.peak_to_peak(time, data["v(vdd)"], start, stop) / supply.vdd,
        vddg_rise_ns=1e9 * rise,
    )


# TRIM

class Trim:
    """Direct search of both codes on whole-circuit runs, at most TRIM_RUNS of them.

    All search runs are at PEAK_SUPPLY. The cap code is first the vertex of a parabola
    through the merit of three cap codes at FIRST_DUTY, among codes whose drain
    efficiency clears EFFICIENCY_FLOOR. The duty code is then bracketed between a code
    known to pass and one known to break PEAK_LIMIT, and the bracket is halved until the
    two are adjacent, and the passing run of the most power is kept. A run below the
    efficiency floor has lost its pulses, and its peak is only a start-up peak, so it
    counts as below the bracket and is never chosen.
    While runs are left, the cap codes next to the chosen one are tried at the
    bracketed duty, one duty code lower where they break the peak, and a cap code that
    takes more power there is kept and tried one duty code higher. The chosen codes
    are then run at the corner's own supply.
    """

    def __init__(self, run, own, budget=TRIM_RUNS, bench=None):
        self.run = run
        self.own = own
        self.budget = budget
        self.results = {}

        # runs kept for the chosen codes at the corner's own supply and the bench's
        self.kept = 1 if bench in (own, PEAK_SUPPLY) else 2

    def at(self, duty, cap, supply):
        key = (duty, cap, supply)
        if key not in self.results:
            if len(self.results) >= self.budget:
                raise TrimError(f"trim budget of {self.budget} runs spent")
            self.results[key] = self.run(duty, cap, supply)
        return self.results[key]

    @property
    def runs(self):
        return len(self.results)

    def search(self):
        cap = self.cap_code()
        duty = self.duty_code(cap)
        cap, duty = self.neighbours(cap, duty)
        return self.at(duty, cap, self.own)

    def over(self, result):
        return result.alive and result.vds_peak_v > PEAK_LIMIT

    def passes(self, result):
        return result.alive and result.vds_peak_v <= PEAK_LIMIT

    def spare(self):
        """Runs left once the chosen codes are run at the corner's own supply and the bench's."""
        return self.budget - self.runs - self.kept

    def cap_code(self):
        trio = [self.at(FIRST_DUTY, cap, PEAK_SUPPLY) for cap in CAP_TRIO]
        usable = [r for r in trio if r.alive]
        if len(usable) == len(trio):
            return clamp(round(vertex([(r.cap_code, merit(r)) for r in trio])), CAP_CODES)
        if usable:
            return max(usable, key=merit).cap_code
        return max(trio, key=lambda r: r.drain_efficiency_pct).cap_code

    def bracketed(self, cap):
        return [r for (_, each, supply), r in self.results.items() if each == cap and supply == PEAK_SUPPLY]

    def duty_code(self, cap):
        below, above = DUTY_CODES[0] - 1, DUTY_CODES[-1] + 1
        for result in self.bracketed(cap):
            if self.over(result):
                above = min(above, result.duty_code)
            else:
                below = max(below, result.duty_code)

        # the first guess is the duty code of the cap runs
        while above - below > 1:
            code = (below + above) // 2 if self.bracketed(cap) else FIRST_DUTY
            if self.over(self.at(code, cap, PEAK_SUPPLY)):
                above = code
            else:
                below = code

        # past the efficiency's knee a higher duty code can give less power
        runs = self.bracketed(cap)
        passing = [r for r in runs if self.passes(r)]
        if passing:
            return max(passing, key=lambda r: (r.pout_dbm, r.duty_code)).duty_code

        # no code passes, so the peak row will fail; keep the lowest peak that still pulses
        alive = [r for r in runs if r.alive]
        if alive:
            return min(alive, key=lambda r: (r.vds_peak_v, r.duty_code)).duty_code
        return max(runs, key=lambda r: r.drain_efficiency_pct).duty_code

    def neighbours(self, cap, duty):
        best = self.at(duty, cap, PEAK_SUPPLY)
        if not self.passes(best):
            return cap, duty
        for other in self.sides(cap):
            if other not in CAP_CODES or self.spare() < 1:
                continue
            result = self.at(duty, other, PEAK_SUPPLY)
            if self.over(result) and duty - 1 in DUTY_CODES and self.spare() >= 1:
                result = self.at(duty - 1, other, PEAK_SUPPLY)
            if self.passes(result) and result.pout_dbm > best.pout_dbm:
                best = result
        if best.cap_code != cap and best.duty_code == duty and duty + 1 in DUTY_CODES and self.spare() >= 1:
            higher = self.at(duty + 1, best.cap_code, PEAK_SUPPLY)
            if self.passes(higher) and higher.pout_dbm > best.pout_dbm:
                best = higher
        return best.cap_code, best.duty_code

    def sides(self, cap):
        """The two neighbouring cap codes, the side whose cap-code run has the better merit first."""
        keys = {cap: (FIRST_DUTY, cap, PEAK_SUPPLY) for cap in CAP_TRIO}
        trio = {cap: self.results[key] for cap, key in keys.items() if key in self.results}
        def score(other):
            nearest = [c for c in trio if (c - cap) * (other - cap) > 0]
            if not nearest:
                return float("-inf")
            return merit(trio[min(nearest, key=lambda c: abs(c - cap))])
        return sorted((cap + 1, cap - 1), key=score, reverse=True)


def merit(result):
    """Output power carried to a peak at PEAK_LIMIT along the duty code.

    Raising the duty code at a fixed cap code raised the power by about 0.4 dB for each
    dB of peak in whole-circuit runs at tt, so a code with a lower peak is credited with
    that much power for its headroom.
    """
    return result.pout_dbm - POWER_PER_PEAK * 20 * math.log10(result.vds_peak_v / PEAK_LIMIT)


def clamp(code, codes):
    return max(codes[0], min(codes[-1], code))


def vertex(points):
    """Abscissa of the top of a parabola through three points, or the best point if it opens upward."""
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2**2 * (y0 - y1) + x1**2 * (y2 - y0) + x0**2 * (y1 - y2)) / denominator
    if a >= 0:
        return max(points, key=lambda p: p[1])[0]
    return -b / (2 * a)


# BENCH

def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = bench_supply()
    own = corner_supply(corner)

    trim = Trim(lambda duty, cap, supply: simulate(folder, duty, cap, supply), own, bench=bench)
    try:
        chosen = trim.search()
    except TrimError as error:
        raise SystemExit(f"pa: {error}") from error
    for duty, cap, supply in sorted(trim.results, key=lambda key: (key[2].vdd, key[2].vddpa, key[1], key[0])):
        result = trim.results[duty, cap, supply]
        print(f"# trim run at {supply}: duty code {duty}, cap code {cap}, "
              f"{result.pout_dbm:.2f} dBm, {result.drain_efficiency_pct:.1f} %, peak {result.vds_peak_v:.3f} V")
    print(f"# own supply of {corner}: {own}")
    print(f"# trimmed at {own.vdd} V: duty code {chosen.duty_code}, cap code {chosen.cap_code}")

    # the row's supply judges the codes trimmed at the corner's own supply
    try:
        result = trim.at(chosen.duty_code, chosen.cap_code, bench)
    except TrimError as error:
        raise SystemExit(f"pa: {error}") from error
    print(f"# judged at {bench}")

    print(f"pout_dbm = {result.pout_dbm:.4f}")
    print(f"drain_efficiency_pct = {result.drain_efficiency_pct:.3f}")
    print(f"vds_peak_v = {result.vds_peak_v:.4f}")
    print(f"pdc_total_mw = {result.pdc_total_mw:.3f}")
    print(f"pdc_vdd_mw = {result.pdc_vdd_mw:.3f}")
    print(f"pdc_vddpa_mw = {result.pdc_vddpa_mw:.3f}")
    print(f"pout_over_pdc_pct = {result.pout_over_pdc_pct:.3f}")
    print(f"h2_rejection_db = {result.h2_rejection_db:.3f}")
    print(f"duty_code = {result.duty_code}")
    print(f"cap_code = {result.cap_code}")
    print(f"duty_g = {result.duty_g:.4f}")
    print(f"duty_spread = {result.duty_spread:.4f}")
    print(f"vdd_ripple_pct = {result.vdd_ripple_pct:.3f}")
    print(f"vddg_rise_ns = {result.vddg_rise_ns:.3f}")
    print(f"bank_float_min_v = {result.bank_float_min_v:.4f}")
    print(f"trim_runs = {trim.runs}")


if __name__ == "__main__":
    sys.exit(main())
