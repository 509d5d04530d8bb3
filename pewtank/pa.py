"""Trim and measure the whole amplifier at one corner, as the sign-off bench pa."""

import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pewtank import measure, model, spice, trim

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pewtank.limits.toml"

F0 = 2.4e9
PERIOD = 1 / F0
LOAD = 50.0
SETTLE = 55e-9           # EN rises at t = 0; the VDDG ramp and the feed resonance settle inside this
MEASURED_PERIODS = 12
STOP_MARGIN = 20e-12      # the run ends past the last measured period, so rounding never cuts it

TOP = """\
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
"""

DECK = """\
pewtank whole circuit, duty code {duty}, cap code {cap}
.include {header}
.include {netlist}
.include {root}/spice/pewtank_core.spice
.include {root}/spice/pewtank.spice

{top}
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

VDDG = "v(xpa.xcore.xfinal.vddg)"
FLOATING = [f"v(xpa.xcore.xbank.{node})" for node in ("f0", "f1a", "f1b", "f2a", "f2b", "f2c", "f2d")]
VECTORS = ["v(rfout)", "v(xpa.sw)", "v(xpa.xcore.g)", "v(vdd_src)", "v(vddpa_src)", "i(vvdd)", "i(vvddpa)",
           "v(vdd)", VDDG, *FLOATING]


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


@dataclass(frozen=True)
class Result(model.Point):
    """The model's figures of a code pair, and those that only a whole-circuit run gives."""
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
    def pout_over_pdc_pct(self):
        return 100 * 10 ** (self.pout_dbm / 10) / self.pdc_total_mw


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


def run_name(duty, cap, supply, load=LOAD):
    name = f"pa_d{duty}_c{cap}_{supply.vdd:.2f}"
    if supply.vddpa != supply.vdd:
        name += f"_vddpa{supply.vddpa:.2f}"
    if load != LOAD:
        name += f"_load{load:g}"
    return name


def top_level(duty, cap, supply, load=LOAD):
    """Supplies with their pads, clock, EN, codes, the macro and its load."""
    return TOP.format(vdd=supply.vdd, vddpa=supply.vddpa, half=PERIOD / 2 - 30e-12, period=PERIOD,
                      codes=code_sources(duty, cap, supply.vdd), load=load)


def deck(duty, cap, supply, header, netlist, wave, load=LOAD, vectors=VECTORS):
    return DECK.format(duty=duty, cap=cap, header=header, netlist=netlist, root=ROOT,
                       top=top_level(duty, cap, supply, load),
                       stop=SETTLE + MEASURED_PERIODS * PERIOD + STOP_MARGIN, wave=wave, vectors=" ".join(vectors))


def simulate(folder, duty, cap, supply, load=LOAD):
    """One whole-circuit run; returns its figures."""
    name = run_name(duty, cap, supply, load)
    wave = Path(folder) / f"{name}.txt"
    try:
        spice.run(folder, name, deck(duty, cap, supply, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     wave.name, load))
        data = measure.read_wrdata(wave, VECTORS)
        return figures(data, duty, cap, supply, load)
    except spice.SpiceError as error:
        raise SystemExit(f"pa: {error}") from error
    except measure.MeasureError as error:
        raise SystemExit(f"pa: {name}: {error}, see {name}.log") from error


def figures(data, duty, cap, supply, load=LOAD):
    time = data["time"]
    start = SETTLE
    stop = start + MEASURED_PERIODS * PERIOD
    first = measure.harmonic_power(time, data["v(rfout)"], F0, 1, start, MEASURED_PERIODS, load)
    second = measure.harmonic_power(time, data["v(rfout)"], F0, 2, start, MEASURED_PERIODS, load)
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

def model_grids(folder, supplies):
    """Model figures of every code pair at each supply, from block decks at the bench's corner."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    osdi = model.compile_switch(folder)
    pairs = [(duty, cap) for cap in trim.CAP_CODES for duty in trim.DUTY_CODES]
    grids = {}
    for supply in supplies:
        fitted = model.characterise(folder, header, netlist, supply, osdi)
        print(f"# model at {supply}: R_on {fitted.blocks.switch['ron']:.3f} ohm, "
              f"I_sat {1e3 * fitted.blocks.switch['isat']:.1f} mA, C_ds {1e12 * fitted.c_ds:.3f} pF at 0 V, "
              f"source edges {1e12 * fitted.source['rise']:.1f} and {1e12 * fitted.source['fall']:.1f} ps, "
              f"dead duty codes {[d for d, source in enumerate(fitted.duty_source) if source is None]}")
        print(f"# model parameters at {supply}: " + model.model_card(fitted.parameters(trim.DUTY_CODES[-1])))
        grids[supply] = model.simulate(folder, fitted, header, netlist, top_level(0, 0, supply), osdi, pairs)
        model.write_grid(folder / model.grid_name(supply), grids[supply])
    return grids


def trimmed(run, own, bench, grids):
    """The model's pair, its duty code settled by transistor runs, and the run at the bench's supply."""
    duty, cap = trim.model_choice(grids[own], grids[PEAK_SUPPLY])
    codes = trim.duty_range(duty)
    print(f"# model choice at {own}: duty code {duty}, cap code {cap}, "
          f"{grids[own][duty, cap].pout_dbm:.2f} dBm, {grids[own][duty, cap].drain_efficiency_pct:.1f} %, "
          f"peak {grids[PEAK_SUPPLY][duty, cap].vds_peak_v:.3f} V at {PEAK_SUPPLY}; "
          f"duty codes {codes[0]} to {codes[-1]} proposed")
    confirm = trim.Confirm(lambda d, c: run(d, c, PEAK_SUPPLY))
    chosen = confirm.search(duty, cap)
    results = {(d, c, PEAK_SUPPLY): r for (d, c), r in confirm.results.items()}

    # the row's supply judges the codes trimmed for the corner's own supply
    key = (chosen.duty_code, chosen.cap_code, bench)
    if key not in results:
        results[key] = run(*key)
    return results, results[key]


# BENCH

def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = bench_supply()
    own = corner_supply(corner)

    try:
        grids = model_grids(folder, list(dict.fromkeys([own, PEAK_SUPPLY, bench])))
        results, result = trimmed(lambda duty, cap, supply: simulate(folder, duty, cap, supply), own, bench, grids)
    except (trim.TrimError, model.ModelError) as error:
        raise SystemExit(f"pa: {error}") from error
    for duty, cap, supply in sorted(results, key=lambda key: (key[2].vdd, key[2].vddpa, key[1], key[0])):
        each = results[duty, cap, supply]
        estimate = grids[supply][duty, cap]
        print(f"# transistor run at {supply}: duty code {duty}, cap code {cap}, "
              f"{each.pout_dbm:.2f} dBm, {each.drain_efficiency_pct:.1f} %, peak {each.vds_peak_v:.3f} V; "
              f"model {estimate.pout_dbm:.2f} dBm, {estimate.drain_efficiency_pct:.1f} %, "
              f"peak {estimate.vds_peak_v:.3f} V")
    print(f"# own supply of {corner}: {own}")
    print(f"# trimmed at {own.vdd} V: duty code {result.duty_code}, cap code {result.cap_code}")
    print(f"# judged at {bench}")

    estimate = grids[bench][result.duty_code, result.cap_code]
    error = estimate.pout_dbm - result.pout_dbm
    print(f"# model less transistors at the trimmed codes: {error:+.3f} dB")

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
    print(f"model_pout_dbm = {estimate.pout_dbm:.4f}")
    print(f"model_drain_efficiency_pct = {estimate.drain_efficiency_pct:.3f}")
    print(f"model_error_db = {abs(error):.4f}")
    print(f"trim_runs = {len(results)}")


if __name__ == "__main__":
    sys.exit(main())
