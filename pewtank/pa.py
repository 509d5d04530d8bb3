"""Trim and measure the whole amplifier at one corner, as the sign-off bench pa."""

import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pewtank import measure
from pewtank.synthesis import synthesize

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pewtank.limits.toml"

F0 = 2.4e9
PERIOD = 1 / F0
LOAD = 50.0
SETTLE = 30e-9           # EN rises at t = 0; soft start and feed resonance settle inside this
MEASURED_PERIODS = 12
PEAK_SUPPLY = 1.89       # the peak row is judged at this supply
PEAK_TARGET = 4.75       # search keeps the peak, scaled to PEAK_SUPPLY, at or below this
CHECK_TARGET = 4.9       # the chosen codes, simulated at PEAK_SUPPLY, keep their peak at or below this
MAX_DUTY_STEP = 3        # peak against duty code is far from linear at the ends of the range
TRIM_RUNS = 6
DUTY_CODES = range(16)
CAP_CODES = range(8)
DUTY_PER_CODE = 0.019    # tt slope of the duty generator, for the first guess only
DUTY_GOAL = 0.45         # first guess; the peak limit then sets the duty
EFFICIENCY_FLOOR = 40.0  # drain efficiency a trimmed point must keep, above the 30 % row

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
* 2 ps is also the largest step; 1 ps moved no figure by more than 0.3 % at twice the time
.tran 2p {stop:.6e}
.save v(rfout) v(xpa.sw) v(xpa.xcore.g) v(vdd_src) v(vddpa_src) i(vvdd) i(vvddpa) {floating}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(rfout) v(xpa.sw) v(xpa.xcore.g) v(vdd_src) v(vddpa_src) i(vvdd) i(vvddpa) {floating}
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

FLOATING = [f"v(xpa.xcore.xbank.{node})" for node in ("f0", "f1a", "f1b", "f2a", "f2b", "f2c", "f2d")]
VECTORS = ["v(rfout)", "v(xpa.sw)", "v(xpa.xcore.g)", "v(vdd_src)", "v(vddpa_src)", "i(vvdd)", "i(vvddpa)",
           *FLOATING]


@dataclass
class Result:
    duty_code: int
    cap_code: int
    vdd: float
    pout_dbm: float
    drain_efficiency_pct: float
    vds_peak_v: float
    pdc_vdd_mw: float
    pdc_vddpa_mw: float
    h2_rejection_db: float
    duty_g: float
    bank_float_min_v: float = 0.0

    @property
    def pdc_total_mw(self):
        return self.pdc_vdd_mw + self.pdc_vddpa_mw

    @property
    def pout_over_pdc_pct(self):
        return 100 * 10 ** (self.pout_dbm / 10) / self.pdc_total_mw

    def peak_at(self, supply):
        return self.vds_peak_v * supply / self.vdd


def corner_supply(corner):
    """The corner's own supply, read from the locked limits by corner name."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise SystemExit(f"pa: corner {corner} is not in {LIMITS.name}")


def code_sources(duty, cap):
    lines = []
    for bit in range(4):
        level = "{vdd}" if duty >> bit & 1 else "0"
        lines.append(f"Vduty{bit} duty{bit}_src 0 {level}\nRduty{bit} duty{bit}_src duty{bit} 1k")
    for bit in range(3):
        level = "{vdd}" if cap >> bit & 1 else "0"
        lines.append(f"Vctrim{bit} ctrim{bit}_src 0 {level}\nRctrim{bit} ctrim{bit}_src ctrim{bit} 1k")
    return "\n".join(lines)


def simulate(folder, duty, cap, vdd):
    """One whole-circuit run; returns its figures."""
    name = f"pa_d{duty}_c{cap}_{vdd:.2f}"
    deck = folder / f"{name}.sp"
    wave = folder / f"{name}.txt"
    stop = SETTLE + MEASURED_PERIODS * PERIOD
    text = DECK.format(duty=duty, cap=cap, header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd, vddpa=vdd,
                       half=PERIOD / 2 - 30e-12, period=PERIOD, codes=code_sources(duty, cap),
                       load=LOAD, stop=stop, wave=wave.name, floating=" ".join(FLOATING))
    text = text.replace("{vdd}", f"{vdd}")
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise SystemExit(f"pa: ngspice failed on {deck.name} (exit {status.returncode}), see {log.name}")
    data = measure.read_wrdata(wave, VECTORS)
    return figures(data, duty, cap, vdd)


def figures(data, duty, cap, vdd):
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
    duties = measure.duty_per_period(time, data["v(xpa.xcore.g)"], vdd / 2, start, PERIOD,
                                     MEASURED_PERIODS)
    return Result(
        duty_code=duty,
        cap_code=cap,
        vdd=vdd,
        pout_dbm=measure.dbm(first),
        drain_efficiency_pct=0.0 if idle else 100 * first / pdc_vddpa,
        vds_peak_v=measure.peak(time, data["v(xpa.sw)"]),
        pdc_vdd_mw=1e3 * pdc_vdd,
        pdc_vddpa_mw=1e3 * pdc_vddpa,
        h2_rejection_db=10 * math.log10(first / second) if second > 0 else 200.0,
        duty_g=sum(duties) / len(duties),
        bank_float_min_v=min(-measure.peak(time, -data[node]) for node in FLOATING),
    )


# TRIM

class Trim:
    """Direct search of both codes on whole-circuit runs, at most TRIM_RUNS of them.

    The cap code is the vertex of a parabola through the output power at three cap
    codes, among codes whose drain efficiency clears EFFICIENCY_FLOOR. The duty code
    then climbs or falls toward the most output power whose peak V_ds, scaled to
    PEAK_SUPPLY, stays at or below PEAK_TARGET. Where the corner's supply is below
    PEAK_SUPPLY, the last run simulates the chosen codes at PEAK_SUPPLY, because the
    peak grows faster than the supply, and the duty code steps down if that run
    breaks CHECK_TARGET.
    """

    def __init__(self, run, budget=TRIM_RUNS, check=None):
        self.run = run
        self.check = check
        self.budget = budget - (1 if check else 0)
        self.results = {}
        self.checks = {}

    def at(self, duty, cap):
        if (duty, cap) not in self.results:
            if len(self.results) >= self.budget:
                raise RuntimeError("trim budget spent")
            self.results[duty, cap] = self.run(duty, cap)
        return self.results[duty, cap]

    def left(self):
        return self.budget - len(self.results)

    def feasible(self, result):
        return (result.peak_at(PEAK_SUPPLY) <= PEAK_TARGET
                and result.drain_efficiency_pct >= EFFICIENCY_FLOOR)

    def search(self):
        first = self.at(8, 4)
        step = round((DUTY_GOAL - first.duty_g) / DUTY_PER_CODE)

        # a run that lost its pulses has only a start-up peak, which says nothing of the code
        if first.drain_efficiency_pct >= EFFICIENCY_FLOOR:
            step = min(step, math.floor((PEAK_TARGET - first.peak_at(PEAK_SUPPLY)) / self.peak_slope(4)))
        duty = clamp(8 + step, DUTY_CODES)

        # cap code
        trio = [self.at(duty, cap) for cap in (2, 4, 6)]
        usable = [r for r in trio if r.drain_efficiency_pct >= EFFICIENCY_FLOOR]
        if len(usable) == 3:
            cap = clamp(round(vertex([(r.cap_code, r.pout_dbm) for r in trio])), CAP_CODES)
        else:
            cap = (max(usable, key=lambda r: r.pout_dbm) if usable
                   else max(trio, key=lambda r: r.drain_efficiency_pct)).cap_code
        current = self.at(duty, cap)

        # duty code
        while self.left() > 0:
            step = self.duty_step(current)
            target = clamp(current.duty_code + step, DUTY_CODES)
            if step == 0 or (target, cap) in self.results or target == current.duty_code:
                break
            current = self.at(target, cap)
        chosen = self.choice(cap)
        if self.check is None:
            return chosen

        # the chosen codes at PEAK_SUPPLY
        high = self.check(chosen.duty_code, cap)
        self.checks[chosen.duty_code, cap] = high
        excess = high.vds_peak_v - CHECK_TARGET
        if excess <= 0:
            return chosen
        down = min(MAX_DUTY_STEP, max(1, math.ceil(excess / self.peak_slope(cap))))
        duty = clamp(chosen.duty_code - down, DUTY_CODES)
        return self.results.get((duty, cap)) or self.run(duty, cap)

    def duty_step(self, result):
        slope = self.peak_slope(result.cap_code)
        margin = PEAK_TARGET - result.peak_at(PEAK_SUPPLY)
        if margin < 0:
            return max(-MAX_DUTY_STEP, min(-1, math.floor(margin / slope)))
        return min(MAX_DUTY_STEP, math.floor(margin / slope))

    def peak_slope(self, cap):
        """Scaled peak rise per duty code: from two runs at this cap code, else at any
        cap code, else from the closed form."""
        for caps in ([cap], CAP_CODES):
            for each in caps:
                runs = sorted((r for r in self.results.values() if r.cap_code == each),
                              key=lambda r: r.duty_code)
                if len(runs) >= 2 and runs[-1].duty_code != runs[0].duty_code:
                    rise = runs[-1].peak_at(PEAK_SUPPLY) - runs[0].peak_at(PEAK_SUPPLY)
                    slope = rise / (runs[-1].duty_code - runs[0].duty_code)
                    if slope > 0.01:
                        return slope
        low = synthesize(DUTY_GOAL - 0.01, PEAK_SUPPLY, F0, 5, r_load=LOAD).v_sw_peak
        high = synthesize(DUTY_GOAL + 0.01, PEAK_SUPPLY, F0, 5, r_load=LOAD).v_sw_peak
        return (high - low) / 0.02 * DUTY_PER_CODE

    def choice(self, cap):
        runs = [r for r in self.results.values() if r.cap_code == cap]
        alive = [r for r in runs if r.drain_efficiency_pct >= EFFICIENCY_FLOOR]
        feasible = [r for r in alive if self.feasible(r)]
        if feasible:
            return max(feasible, key=lambda r: r.pout_dbm)
        if alive:
            return min(alive, key=lambda r: r.peak_at(PEAK_SUPPLY))
        return max(runs, key=lambda r: r.pout_dbm)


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
    bench_vdd = float(os.environ["SIGNOFF_VDD"])
    own_vdd = corner_supply(corner)

    check = None
    if own_vdd < PEAK_SUPPLY - 1e-6:
        check = lambda duty, cap: simulate(folder, duty, cap, PEAK_SUPPLY)
    trim = Trim(lambda duty, cap: simulate(folder, duty, cap, own_vdd), check=check)
    chosen = trim.search()
    runs = list(trim.results.values()) + list(trim.checks.values())
    for result in sorted(runs, key=lambda r: (r.vdd, r.cap_code, r.duty_code)):
        print(f"# trim run at {result.vdd} V: duty code {result.duty_code}, cap code {result.cap_code}, "
              f"{result.pout_dbm:.2f} dBm, {result.drain_efficiency_pct:.1f} %, "
              f"peak {result.vds_peak_v:.3f} V ({result.peak_at(PEAK_SUPPLY):.3f} V scaled)")
    print(f"# trimmed at {own_vdd} V: duty code {chosen.duty_code}, cap code {chosen.cap_code}")

    # the row's supply judges the codes trimmed at the corner's own supply
    if abs(bench_vdd - own_vdd) > 1e-6:
        codes = (chosen.duty_code, chosen.cap_code)
        if abs(bench_vdd - PEAK_SUPPLY) < 1e-6 and codes in trim.checks:
            chosen = trim.checks[codes]
        else:
            chosen = simulate(folder, *codes, bench_vdd)

    print(f"pout_dbm = {chosen.pout_dbm:.4f}")
    print(f"drain_efficiency_pct = {chosen.drain_efficiency_pct:.3f}")
    print(f"vds_peak_v = {chosen.vds_peak_v:.4f}")
    print(f"pdc_total_mw = {chosen.pdc_total_mw:.3f}")
    print(f"pdc_vdd_mw = {chosen.pdc_vdd_mw:.3f}")
    print(f"pdc_vddpa_mw = {chosen.pdc_vddpa_mw:.3f}")
    print(f"pout_over_pdc_pct = {chosen.pout_over_pdc_pct:.3f}")
    print(f"h2_rejection_db = {chosen.h2_rejection_db:.3f}")
    print(f"duty_code = {chosen.duty_code}")
    print(f"cap_code = {chosen.cap_code}")
    print(f"duty_g = {chosen.duty_g:.4f}")
    print(f"bank_float_min_v = {chosen.bank_float_min_v:.4f}")
    print(f"trim_runs = {len(runs)}")


if __name__ == "__main__":
    sys.exit(main())
