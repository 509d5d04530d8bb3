import argparse
import os
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pewtank import measure, model, pa, spice, trim, trimtable

CLOSURE_LIMIT_PCT = 1.0   # VDDPA power against the sum of its own lines
SHARE_LIMIT_PP = 1.0      # each share column against 100 %
DESIGN_POINT = (9, 4)     # duty about 0.41 at G at tt, near the closed form's 0.40
MIM = "sky130_fd_pr__cap_mim_m3_1"


class LossError(RuntimeError):
    pass


# VECTORS
# Currents inside subcircuits are read from the flattened devices. A resistor or
# capacitor gives its own current as @r.NAME[i] or @c.NAME[i], an inductor its branch
# current as i(l.NAME). Every line is the power that leaves its nodes into the part,
# so the lines of the drain side add up to the VDDPA power by KCL alone.

RFOUT = "v(rfout)"
VDDPA_SOURCE = "v(vddpa_src)"
VDDPA = "v(vddpa)"
VDDPA_CURRENT = "i(vvddpa)"
VDD_SOURCE = "v(vdd_src)"
VDD = "v(vdd)"
VDD_CURRENT = "i(vvdd)"
X = "v(xpa.x)"
SW = "v(xpa.sw)"
G = "v(xpa.xcore.g)"
COIL = "@r.xpa.xcoil.r1[i]"
COIL_POWER = "@r.xpa.xcoil.r1[p]"
CHOKE_INDUCTOR = "i(l.xpa.xchoke.l1)"
CHOKE_RESISTOR = "@r.xpa.xchoke.r1[i]"
CHOKE_POWER = "@r.xpa.xchoke.r1[p]"
STRAP_DRAIN = "@r.xpa.xcore.rstrap_drain[i]"
STRAP_SOURCE = "@r.xpa.xcore.rstrap_source[i]"
STRAP_DRAIN_POWER = "@r.xpa.xcore.rstrap_drain[p]"
STRAP_SOURCE_POWER = "@r.xpa.xcore.rstrap_source[p]"
BANK_FEED = "@r.xpa.xcore.rbank_x[i]"
TANK_COIL = "@r.xpa.xtank.xlp.r1[i]"
TANK_COIL_POWER = "@r.xpa.xtank.xlp.r1[p]"
WIRE_X = "@c.xpa.cwire_x[i]"
WIRE_OUT = "@c.xpa.xtank.cwire_out[i]"


@dataclass(frozen=True)
class Tank:
    """Flattened current vectors of the MIM units in pt_tank."""
    dc: tuple
    parallel: tuple

    @property
    def vectors(self):
        return [*self.dc, *self.parallel]


def subckt_lines(path, name):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LossError(f"cannot read {path}: {error}") from error
    joined = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    body, inside, found = [], False, False
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            inside, found = True, True
            pins = words[2:]
        elif inside and words[0].startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    if not found:
        raise LossError(f"{path} holds no subcircuit {name}")
    return [word for word in pins if "=" not in word], body


def tank_parts(netlist):
    """C_DC and C_P units of pt_tank, told apart by their nodes."""
    pins, body = subckt_lines(netlist, "pt_tank")
    if pins[:3] != ["rfout", "x", "vss"]:
        raise LossError(f"pt_tank in {netlist} has the pins {pins}, not RFOUT X VSS")
    dc, parallel = [], []
    for words in body:
        if len(words) < 4 or words[3] != MIM:
            continue
        vector = f"@c.xpa.xtank.{words[0]}.c1[i]"
        if words[1:3] == ["x", "rfout"]:
            dc.append(vector)
        elif words[1:3] == ["rfout", "vss"]:
            parallel.append(vector)
        else:
            raise LossError(f"pt_tank unit {words[0]} sits between {words[1]} and {words[2]}, "
                            "neither C_DC nor C_P")
    if not dc or not parallel:
        raise LossError(f"pt_tank in {netlist} has {len(dc)} C_DC and {len(parallel)} C_P units")
    return Tank(tuple(dc), tuple(parallel))


def vectors(tank):
    return [RFOUT, VDDPA_SOURCE, VDDPA, VDDPA_CURRENT, VDD_SOURCE, VDD, VDD_CURRENT, X, SW, G, COIL,
            COIL_POWER, CHOKE_INDUCTOR, CHOKE_RESISTOR, CHOKE_POWER, STRAP_DRAIN, STRAP_SOURCE,
            STRAP_DRAIN_POWER, STRAP_SOURCE_POWER, BANK_FEED, TANK_COIL, TANK_COIL_POWER, WIRE_X, WIRE_OUT,
            *tank.vectors]


# LOSS ACCOUNT

LINES = [  # key, label, drain side
    ("switch_cds", "Switch C_ds discharged at turn-on", True),
    ("switch_channel", "Switch channel (R_on, turn-off)", True),
    ("switch_straps", "Switch straps", True),
    ("series_coil", "Series coil L", True),
    ("choke", "Choke", True),
    ("bank", "Cap bank with feed", True),
    ("tank_coil", "Tank coil L_P", True),
    ("c_dc", "C_DC", True),
    ("c_p", "C_P", True),
    ("wiring", "Wiring capacitance at X and RFOUT", True),
    ("vddpa_pad", "VDDPA pad", True),
    ("harmonics", "Load, harmonics", True),
    ("load", "Load at f0 (output)", True),
    ("drivers", "Drivers (VDD with its pad)", False),
]
DRAIN_SIDE = [key for key, _, drain in LINES if drain]


@dataclass
class Account:
    duty_code: int
    cap_code: int
    vdd: float
    vddpa: float
    pdc_vdd: float
    pdc_vddpa: float
    lines: dict                              # W, by key of LINES
    extra: dict = field(default_factory=dict)

    @property
    def pdc_total(self):
        return self.pdc_vdd + self.pdc_vddpa

    @property
    def residue_pct(self):
        return 100 * (self.pdc_vddpa - sum(self.lines[key] for key in DRAIN_SIDE)) / self.pdc_vddpa

    def vddpa_share(self, key):
        return 100 * self.lines[key] / self.pdc_vddpa if key in DRAIN_SIDE else None

    def total_share(self, key):
        return 100 * self.lines[key] / self.pdc_total

    @property
    def vddpa_sum_pct(self):
        return sum(self.vddpa_share(key) for key in DRAIN_SIDE)

    @property
    def total_sum_pct(self):
        return sum(self.total_share(key) for key, _, _ in LINES)


def account(data, tank, duty, cap, supply, switch):
    time = data["time"]
    start = pa.SETTLE
    stop = start + pa.MEASURED_PERIODS * pa.PERIOD

    def average(value):
        return float(measure.mean(time, value, start, stop))

    def total(names):
        return sum(data[name] for name in names)

    # supplies
    vddpa_current = -data[VDDPA_CURRENT]
    vdd_current = -data[VDD_CURRENT]
    pdc_vddpa = measure.supply_power(time, data[VDDPA_SOURCE], vddpa_current, start, stop)
    pdc_vdd = measure.supply_power(time, data[VDD_SOURCE], vdd_current, start, stop)
    if pdc_vddpa <= 0 or pdc_vdd <= 0:
        raise LossError(f"a supply delivers no power (VDD {pdc_vdd} W, VDDPA {pdc_vddpa} W)")

    # drain side
    x, sw, rfout = data[X], data[SW], data[RFOUT]
    drain_current = -data[STRAP_DRAIN]
    load_total = average(rfout**2 / pa.LOAD)
    load = measure.harmonic_power(time, rfout, pa.F0, 1, start, pa.MEASURED_PERIODS, pa.LOAD)
    # The drain's junction and wiring capacitance is still charged when the gate passes the
    # channel's threshold, and that energy is lost in the channel at each turn-on. C_gd's
    # share moves through the gate's driver, so it is left in the channel's line.
    turn_on = [at for at in measure.crossings(time, data[G], switch["vt"])[0] if start <= at < stop]
    if not turn_on:
        raise LossError("the gate never rises through the switch's threshold in the measured periods")
    levels = [float(np.interp(at, time, sw)) for at in turn_on]
    cds = pa.F0 * float(np.mean([model.drain_charge_energy(switch, level) for level in levels]))
    straps = average(data[STRAP_DRAIN_POWER] + data[STRAP_SOURCE_POWER])
    lines = {
        "switch_cds": cds,
        "switch_channel": average(sw * drain_current) - straps - cds,
        "switch_straps": straps,
        "series_coil": average((x - sw) * data[COIL]),
        "choke": average((data[VDDPA] - x) * (data[CHOKE_INDUCTOR] + data[CHOKE_RESISTOR])),
        "bank": average(x * data[BANK_FEED]),
        "tank_coil": average(rfout * data[TANK_COIL]),
        "c_dc": average((x - rfout) * total(tank.dc)),
        "c_p": average(rfout * total(tank.parallel)),
        "wiring": average(x * data[WIRE_X] + rfout * data[WIRE_OUT]),
        "vddpa_pad": average((data[VDDPA_SOURCE] - data[VDDPA]) * vddpa_current),
        "harmonics": load_total - load,
        "load": load,
        "drivers": pdc_vdd,
    }

    # The gate current is the source strap's less the drain strap's, by KCL on pt_switch.
    # Its power comes from the drivers, so it stays in their line and outside the closure.
    gate_current = data[STRAP_SOURCE] + data[STRAP_DRAIN]

    # Gear integration damps the ideal inductors a little, which shows as a loss in them
    coils = lines["series_coil"] + lines["choke"] + lines["tank_coil"]
    extra = {
        "switch_gate": average(data[G] * gate_current),
        "inductors": coils - average(data[COIL_POWER] + data[CHOKE_POWER] + data[TANK_COIL_POWER]),
        "turn_on_v": float(np.mean(levels)),
        "duty_g": float(np.mean(measure.duty_per_period(time, data[G], supply.vdd / 2, start, pa.PERIOD,
                                                        pa.MEASURED_PERIODS))),
        "vdd_pad": average((data[VDD_SOURCE] - data[VDD]) * vdd_current),
    }
    return Account(duty, cap, supply.vdd, supply.vddpa, pdc_vdd, pdc_vddpa, lines, extra)


def check(result):
    """Raise unless the drain side closes and both share columns add up."""
    if abs(result.residue_pct) > CLOSURE_LIMIT_PCT:
        raise LossError(f"VDDPA power {1e3 * result.pdc_vddpa:.3f} mW and its lines differ by "
                        f"{result.residue_pct:.2f} %, above {CLOSURE_LIMIT_PCT} %")
    for name, value in (("VDDPA", result.vddpa_sum_pct), ("total DC", result.total_sum_pct)):
        if abs(value - 100) > SHARE_LIMIT_PP:
            raise LossError(f"the shares of {name} power add up to {value:.2f} %, "
                            f"more than {SHARE_LIMIT_PP} point from 100 %")


def figures(result):
    rows = []
    for key, _, _ in LINES:
        rows.append((f"{key}_mw", f"{1e3 * result.lines[key]:.3f}"))
        if key in DRAIN_SIDE:
            rows.append((f"{key}_vddpa_pct", f"{result.vddpa_share(key):.2f}"))
        rows.append((f"{key}_total_pct", f"{result.total_share(key):.2f}"))
    rows += [
        ("pdc_vddpa_mw", f"{1e3 * result.pdc_vddpa:.3f}"),
        ("pdc_vdd_mw", f"{1e3 * result.pdc_vdd:.3f}"),
        ("pdc_total_mw", f"{1e3 * result.pdc_total:.3f}"),
        ("pout_dbm", f"{measure.dbm(result.lines['load']):.3f}"),
        ("drain_efficiency_pct", f"{result.vddpa_share('load'):.3f}"),
        ("closure_residue_pct", f"{result.residue_pct:.3e}"),
        ("vddpa_sum_pct", f"{result.vddpa_sum_pct:.3f}"),
        ("total_sum_pct", f"{result.total_sum_pct:.3f}"),
        ("switch_gate_mw", f"{1e3 * result.extra['switch_gate']:.3f}"),
        ("inductors_mw", f"{1e3 * result.extra['inductors']:.3f}"),
        ("duty_g", f"{result.extra['duty_g']:.4f}"),
        ("vdd_pad_mw", f"{1e3 * result.extra['vdd_pad']:.3f}"),
        ("duty_code", str(result.duty_code)),
        ("cap_code", str(result.cap_code)),
    ]
    return rows


# RUNS

def read_run(path, names):
    try:
        return measure.read_wrdata(path, names)
    except measure.MeasureError as error:
        raise LossError(str(error)) from error


def deck(duty, cap, supply, header, netlist, wave, names):
    """The deck of pewtank.pa with this module's vectors saved and written."""
    return pa.deck(duty, cap, supply, header, netlist, wave, vectors=names)


def simulate(folder, duty, cap, supply, header, netlist, switch):
    """One whole-circuit run split into its loss lines; switch holds the model's drain capacitance law."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tank = tank_parts(netlist)
    names = vectors(tank)
    name = "losses_" + pa.run_name(duty, cap, supply)[len("pa_"):]
    wave = folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    try:
        spice.run(folder, name, deck(duty, cap, supply, Path(header).resolve(), Path(netlist).resolve(),
                                     wave.name, names))
    except spice.SpiceError as error:
        raise LossError(str(error)) from error
    return account(read_run(wave, names), tank, duty, cap, supply, switch)


# DOCUMENT

def run_title(folder, corner, netlist, points):
    folder = Path(folder).resolve()
    if folder.is_relative_to(pa.ROOT):
        folder = folder.relative_to(pa.ROOT)
    text = Path(netlist).read_text()
    blocks = {"pt_switch": "switch", "pt_capbank": "bank", "pt_final": "final stages",
              "pt_duty": "duty generator", "pt_predrv": "predriver"}
    extracted = [word for cell, word in blocks.items() if f"* {cell}, extracted" in text]
    schematic = [word for cell, word in blocks.items() if f"* {cell}, extracted" not in text]
    codes = " and ".join(f"duty code {duty} with cap code {cap}" for duty, cap in points)
    return (f".. Generated by pewtank/losses.py from the runs in {folder} at {corner}, {codes}, "
            f"on the extracted {series(extracted)} with the schematic {series(schematic)}.")


def series(words):
    if not words:
        return "none"
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def table(result):
    head = ("Line", "mW", "VDDPA (%)", "VDD + VDDPA (%)")
    rows = []
    for key, label, _ in LINES:
        share = result.vddpa_share(key)
        rows.append((label, f"{1e3 * result.lines[key]:.2f}", "" if share is None else f"{share:.1f}",
                     f"{result.total_share(key):.1f}"))
    rows.append(("Sum", f"{1e3 * sum(result.lines.values()):.2f}", f"{result.vddpa_sum_pct:.1f}",
                 f"{result.total_sum_pct:.1f}"))
    widths = [max(len(row[k]) for row in [head, *rows]) for k in range(4)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    out.append(rule)
    return out


INTRODUCTION = [
    "The power stage runs from VDDPA. Its parts are the switch with its straps, the series coil, the "
    "choke, the cap bank with its feed, the tank (C_DC, C_P and L_P) and the wiring capacitance at X and "
    "RFOUT, and it delivers its power to the 50 ohm load. The duty generator, predriver and final stages "
    "run from VDD and are kept as one line, the drivers.",

    "We split the DC power of one whole-circuit run into these parts. Each line is the average power "
    "that enters the part from its nodes over the 12 periods from 55 ns, read from the currents of the "
    "part's flattened resistors, capacitors and inductors. The drain-side lines must add up to the VDDPA "
    f"power within {CLOSURE_LIMIT_PCT:g} %. Because every line is taken at the part's own nodes, the "
    "closure holds to the solver's tolerance, and a part left out of the account shows up as residue. "
    "Each line is given as a share of the VDDPA power, where the output line is the drain efficiency, "
    "and as a share of the total DC power (VDD and VDDPA), where the output line is the output over "
    "the total DC power.",

    "The three switch lines add up to the power that enters the switch's drain strap from SW. The power "
    "that the drivers put into the switch through its gate is not in them: it stays in the drivers' line "
    "and is given below each table. The straps' line is the power in their resistors. The C_ds line is an estimate: "
    "the energy that the drain's junction and wiring capacitance (the law fitted for the model) holds "
    "when the gate rises through the channel's threshold, once a period. The channel's line is the "
    "rest, conduction through R_on and the turn-off, with C_gd's share of the turn-on. "
    "C_DC and C_P are ideal capacitors in the kit, so "
    "their lines only show the change of stored energy over the window. The load's whole power is its "
    "f0 line plus its harmonics line.",

    "The ideal inductors are not quite lossless in these runs. The deck integrates with Gear's "
    "second-order method, whose numerical damping takes a little power from every inductor, and this is "
    "as real to the closure as the power in the coils' resistors. It is given below each table, so a "
    "line can be compared with the loss in its resistor alone.",
]


def document(results, folder, corner, netlist):
    points = [(result.duty_code, result.cap_code) for result in results]
    lines = [run_title(folder, corner, netlist, points), "", "Power stage losses", "=" * 18, ""]
    for paragraph in INTRODUCTION:
        lines += [*textwrap.wrap(paragraph, 100, break_on_hyphens=False), ""]
    for result in results:
        title = (f"Duty code {result.duty_code}, cap code {result.cap_code} "
                 f"(VDD {result.vdd} V, VDDPA {result.vddpa} V)")
        lines += [title, "-" * len(title), ""]
        lines += table(result)
        notes = (f"The duty at G is {result.extra['duty_g']:.3f}. "
                 f"The drain is at {result.extra['turn_on_v']:.2f} V when the gate passes the threshold. "
                 f"The output is {measure.dbm(result.lines['load']):.2f} dBm at f0. The VDDPA power is "
                 f"{1e3 * result.pdc_vddpa:.1f} mW and the VDD power {1e3 * result.pdc_vdd:.1f} mW, "
                 f"and the closure residue is {result.residue_pct:.1e} % of the VDDPA power. "
                 f"The gate "
                 f"takes {1e3 * result.extra['switch_gate']:.2f} mW from the drivers into the switch, "
                 f"and the VDD pad takes {1e3 * result.extra['vdd_pad']:.2f} mW of the drivers' line. "
                 f"The three coil lines hold {1e3 * result.extra['inductors']:.2f} mW in their ideal "
                 "inductors, and the rest is in their resistors.")
        lines += ["", *textwrap.wrap(notes, 100, break_on_hyphens=False), ""]
    return "\n".join(lines).rstrip() + "\n"


# BENCH

def corner_name(header):
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        return corner
    first = Path(header).read_text().splitlines()[:1]
    if not first or not first[0].startswith("*"):
        raise LossError(f"{header} does not name its corner on its first line")
    return first[0][1:].split()[0]


BENCH = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
         "vdd": "SIGNOFF_VDD", "vddpa": "SIGNOFF_VDDPA"}


def arguments(argv, environment=os.environ):
    parser = argparse.ArgumentParser(prog="python3 -m pewtank.losses")
    parser.add_argument("--duty", type=int, choices=trim.DUTY_CODES)
    parser.add_argument("--cap", type=int, choices=trim.CAP_CODES)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddpa", type=float)
    parser.add_argument("--rst", help="run the corner's trimmed codes and the design point and write the "
                                      "document here")
    options = parser.parse_args(argv)

    # a sign-off bench sets all five, and an option may only repeat its value
    if "SIGNOFF_HEADER" in environment:
        for name, variable in BENCH.items():
            if variable not in environment:
                parser.error(f"{variable} not set while SIGNOFF_HEADER is")
            value = environment[variable]
            value = float(value) if name in ("vdd", "vddpa") else value
            given = getattr(options, name)
            if given is not None and given != value:
                parser.error(f"--{name} {given} differs from {variable}={value}")
            setattr(options, name, value)
    options.vdd = 1.8 if options.vdd is None else options.vdd
    options.vddpa = 1.8 if options.vddpa is None else options.vddpa

    missing = [name for name in ("header", "netlist", "folder") if getattr(options, name) is None]
    if missing:
        parser.error(f"--{', --'.join(missing)} not given and no sign-off bench sets them")
    if options.rst is None and (options.duty is None or options.cap is None):
        parser.error("--duty and --cap are needed unless --rst is given")
    if options.rst is not None and (options.duty is not None or options.cap is not None):
        parser.error("--rst runs its own codes, so --duty and --cap go without it")
    return options


def main(argv=None):
    options = arguments(argv)
    supply = pa.Supply(options.vdd, options.vddpa)
    try:
        switch, _ = model.switch_figures(options.folder, options.header, options.netlist, supply)
        if options.rst is None:
            result = simulate(options.folder, options.duty, options.cap, supply, options.header,
                              options.netlist, switch)
            for name, value in figures(result):
                print(f"{name} = {value}")
            check(result)
            return 0

        corner = corner_name(options.header)
        results = []
        for duty, cap in (trimtable.trimmed_codes(corner), DESIGN_POINT):
            result = simulate(options.folder, duty, cap, supply, options.header, options.netlist, switch)
            print(f"# duty code {duty}, cap code {cap}: closure residue {result.residue_pct:.3e} %")
            check(result)
            results.append(result)
        Path(options.rst).write_text(document(results, options.folder, corner, options.netlist))
        print(f"# wrote {options.rst}")
        return 0
    except (LossError, measure.MeasureError, model.ModelError) as error:
        print(f"losses: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
