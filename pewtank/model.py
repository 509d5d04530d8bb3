"""Behavioural model of the amplifier: switch, drive and bank figures from block decks, and the model deck."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pewtank import measure, spice

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "pt_switch_model.va"
DECKS = ROOT / "model"

F0 = 2.4e9
PERIOD = 1 / F0
LOAD = 50.0
DUTY_CODES = range(16)
CAP_CODES = range(8)
PASSIVE = ("pt_coil", "pt_choke", "pt_tank")

RAMP = 8e-9               # the model's source rises over this, far faster than VDDG on the chip
SETTLE = 25e-9            # the feed resonance has settled well inside this after the ramp
MEASURED_PERIODS = 12
STEP = 3e-12
DEAD_DUTY = 0.02          # a code under this at G never turns the switch on

# drive chain deck: code 0 holds, then each code lasts six periods and the last three of each are read
CHAIN_HOLD = 5e-9
CHAIN_SEGMENT = 6 * PERIOD
CHAIN_READ = 3

# source edges tried in the hold deck, and its run
EDGE_TRIALS = (8e-12, 15e-12, 25e-12, 40e-12, 60e-12, 85e-12, 115e-12)
HOLD_PERIODS = 10
HOLD_DUTY = 0.4

GATE_PROBE = "v(nswitch#gate)"
VECTORS = ["v(rfout)", "v(xpa.sw)", "v(vdd_src)", "v(vddpa_src)", "i(vvdd)", "i(vvddpa)"]


class ModelError(RuntimeError):
    pass


# OPENVAF

def compile_switch(folder):
    """The switch model compiled into the run folder; returns the OSDI file."""
    target = Path(folder) / "pt_switch_model.osdi"
    try:
        status = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError("openvaf is not on PATH") from error
    if status.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {status.stdout}{status.stderr}")
    return target


def supply_tag(supply):
    """Both supplies in a file name."""
    return f"{supply.vdd:.2f}_{supply.vddpa:.2f}"


def run_deck(folder, name, text, osdi=None):
    try:
        log = spice.run(folder, name, text, osdi=osdi)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error

    # ngspice only warns of a model parameter that the compiled model lacks
    if "unrecognized parameter" in log:
        raise ModelError(f"{name}.sp sets a parameter that the model lacks, see {name}.log")
    return log


# ECHO LINES OF THE BLOCK DECKS

def echoed(log, tag, fields):
    """Numeric fields of every log line that starts with the tag."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise ModelError(f"cannot read the line '{line}'")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError as error:
            raise ModelError(f"cannot read the line '{line}'") from error
    if not rows:
        raise ModelError(f"the log holds no '{tag}' line")
    return rows


def driver_levels(log):
    """Output level of the final stages by state and load current."""
    levels = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "driver":
            try:
                levels[words[1], round(float(words[2]), 4)] = float(words[3])
            except ValueError as error:
                raise ModelError(f"cannot read the line '{line}'") from error
    wanted = [("high", 0.0), ("high", 0.05), ("low", 0.0), ("low", -0.05)]
    missing = [key for key in wanted if key not in levels]
    if missing:
        raise ModelError(f"the driver deck gave no level for {missing}")
    return levels


# FITS

def nelder_mead(cost, start, scale, iterations=4000, tolerance=1e-10):
    """Minimum of a cost over a few real parameters, by the downhill simplex."""
    size = len(start)
    simplex = [np.array(start, dtype=float)]
    for k in range(size):
        vertex = np.array(start, dtype=float)
        vertex[k] += scale[k]
        simplex.append(vertex)
    values = [cost(v) for v in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[k] for k in order]
        values = [values[k] for k in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_value = cost(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                for k in range(1, len(simplex)):
                    simplex[k] = simplex[0] + 0.5 * (simplex[k] - simplex[0])
                    values[k] = cost(simplex[k])
    best = int(np.argmin(values))
    return simplex[best], values[best]


SOFT = 0.03


def channel_current(vd, vg, vfit, vt, isat, ron, alpha, knee, gds):
    """Drain current of the model's channel, the same law as in the Verilog-A."""
    over = SOFT * np.logaddexp(0.0, (vg - vt) / SOFT)
    x = over / (vfit - vt)
    g = x / ron
    limit = isat * x**alpha + 1e-15
    ratio = vd * g / limit
    return vd * g / (1 + np.abs(ratio) ** knee) ** (1 / knee) + gds * x * vd


def fit_channel(curves, vfit):
    """vt, isat, ron, alpha, knee and gds from I-V curves keyed by gate voltage."""
    vd = np.concatenate([curve[0] for curve in curves.values()])
    vg = np.concatenate([np.full(len(curve[0]), gate) for gate, curve in curves.items()])
    current = np.concatenate([curve[1] for curve in curves.values()])
    weight = 1 / (np.abs(current) + 5e-3)

    def unpack(p):
        vt = float(np.clip(p[0], 0.2, 0.95 * vfit))
        isat, ron = math.exp(p[1]), math.exp(p[2])
        alpha = float(np.clip(p[3], 1.0, 2.0))
        knee = float(np.clip(p[4], 1.0, 10.0))
        gds = math.exp(p[5])
        return vt, isat, ron, alpha, knee, gds

    def cost(p):
        model = channel_current(vd, vg, vfit, *unpack(p))
        return float(np.mean(((model - current) * weight) ** 2))

    # the slope at the origin of the top curve gives the first guess of ron
    top = curves[max(curves)]
    start = [0.75, math.log(max(top[1])), math.log(max(top[0][1] / max(top[1][1], 1e-9), 0.1)), 1.5, 2.5,
             math.log(0.01)]
    best, _ = nelder_mead(cost, start, [0.1, 0.3, 0.3, 0.2, 0.5, 0.5])
    best, error = nelder_mead(cost, best, [0.05, 0.1, 0.1, 0.1, 0.3, 0.3])
    names = ("vt", "isat", "ron", "alpha", "knee", "gds")
    return dict(zip(names, unpack(best))), math.sqrt(error)


def fit_junction(bias, capacitance):
    """cfix, cj0, pb and mj of C = cfix + cj0 (1 + V / pb)^-mj, least squares on a grid of pb and mj."""
    bias = np.asarray(bias, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    best = None
    for pb in np.linspace(0.3, 2.0, 35):
        for mj in np.linspace(0.05, 0.8, 31):
            shape = (1 + bias / pb) ** -mj
            basis = np.column_stack([np.ones_like(bias), shape])
            (cfix, cj0), *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
            if cfix < 0 or cj0 < 0:
                continue
            error = float(np.sum((basis @ [cfix, cj0] - capacitance) ** 2))
            if best is None or error < best[0]:
                best = (error, cfix, cj0, pb, mj)
    if best is None:
        raise ModelError("no junction law with positive parts fits the drain capacitance")
    error, cfix, cj0, pb, mj = best
    return {"cfix": float(cfix), "cj0": float(cj0), "pb": float(pb), "mj": float(mj)}, math.sqrt(error / len(bias))


# BLOCK DECKS

@dataclass
class Blocks:
    """Figures of the block decks at one supply, and the model parameters that follow."""
    supply: object
    switch: dict
    bank: dict            # cap code: (C, Q) at f0
    duty: list            # duty at G by duty code, at half VDD
    drive_current: list   # VDD current of the drive chain by duty code
    chain_rise: float
    chain_fall: float
    height: float
    fit_error_a: float


def switch_figures(folder, header, netlist, supply):
    """Channel law and capacitances of the switch from its block deck at the supply."""
    folder = Path(folder)
    tag = supply_tag(supply)
    text = spice.block_deck((DECKS / "switch.sp").read_text(), header, netlist, supply)
    log = run_deck(folder, f"switch_{tag}", text)
    curves = {}
    for share in (0.5, 0.6, 0.7, 0.8, 0.9, 1.0):
        path = folder / f"switch_iv_{share}.txt"
        try:
            rows = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read {path.name}: {error}") from error
        if rows.shape[1] != 2 or len(rows) < 10:
            raise ModelError(f"{path.name} holds {rows.shape}, not an I-V curve")
        curves[round(share * supply.vdd, 6)] = (rows[:, 0], rows[:, 1])
        path.rename(folder / f"switch_iv_{share}_{tag}.txt")
    channel, fit_error = fit_channel(curves, supply.vdd)
    caps = np.array(echoed(log, "cap", 3))
    gate_off = np.array(echoed(log, "gate", 2))
    gate_on = np.array(echoed(log, "gate_on", 2))
    cgd = float(np.mean(caps[:, 2]))
    junction, _ = fit_junction(caps[:, 0], caps[:, 1] - caps[:, 2])

    # the gate's capacitance with the switch on, less that with it off, is the channel's
    cgs = float(np.mean(gate_off[:, 1])) - cgd
    cch = float(np.mean(gate_on[:, 1])) - float(np.mean(gate_off[:, 1]))
    return {"vfit": supply.vdd, **channel, "cgs": cgs, "cgd": cgd, "cch": cch, **junction}, fit_error


def drain_charge_energy(switch, volts):
    """Energy held in the drain's junction and wiring capacitance charged to the voltage."""
    v = np.linspace(0.0, max(volts, 0.0), 200)
    capacitance = switch["cfix"] + switch["cj0"] * (1 + v / switch["pb"]) ** -switch["mj"]
    return float(np.trapezoid(capacitance * v, v))


def block_decks(folder, header, netlist, supply):
    """Run the four block decks at the supply; returns their figures."""
    folder = Path(folder)
    tag = supply_tag(supply)

    def deck(name):
        return spice.block_deck((DECKS / f"{name}.sp").read_text(), header, netlist, supply)

    switch, fit_error = switch_figures(folder, header, netlist, supply)

    # bank
    bank = {int(code): (c, q) for code, c, q in echoed(run_deck(folder, f"bank_{tag}", deck("bank")), "bank", 3)}
    if sorted(bank) != list(CAP_CODES):
        raise ModelError(f"the bank deck gave codes {sorted(bank)}")

    # final stages
    levels = driver_levels(run_deck(folder, f"driver_{tag}", deck("driver")))
    height = levels["high", 0.0]
    rup = (levels["high", 0.0] - levels["high", 0.05]) / 0.05
    rdown = (levels["low", -0.05] - levels["low", 0.0]) / 0.05
    if not (rup > 0 and rdown > 0):
        raise ModelError(f"the final stages' output resistance reads {rup} up and {rdown} down")

    # drive chain
    run_deck(folder, f"drive_{tag}", deck("drive"))
    wave = folder / f"drive_{tag}.txt"
    (folder / "drive.txt").rename(wave)
    try:
        duty, current, rise, fall = chain_figures(measure.read_wrdata(wave, ["v(g)", "i(vvdd)"]), supply, height)
    except measure.MeasureError as error:
        raise ModelError(f"drive chain: {error}") from error

    switch.update(rup=rup, rdown=rdown, vdd=height)
    return Blocks(supply, switch, bank, duty, current, rise, fall, height, fit_error)


def chain_figures(data, supply, height):
    """Duty at G and VDD current by code, and G's 20 to 80 % edges, from the drive chain's run."""
    time, gate, current = data["time"], data["v(g)"], -data["i(vvdd)"]
    duty, drive_current, rises, falls = [], [], [], []
    for code in DUTY_CODES:
        start = CHAIN_HOLD + code * CHAIN_SEGMENT - CHAIN_READ * PERIOD
        stop = start + CHAIN_READ * PERIOD
        periods = measure.duty_per_period(time, gate, supply.vdd / 2, start, PERIOD, CHAIN_READ)
        duty.append(float(np.mean(periods)))
        drive_current.append(measure.mean(time, current, start, stop))
        if min(periods) > 0.2:
            rise, fall = edges(time, gate, height, start, stop)
            rises += rise
            falls += fall
    if not rises or not falls:
        raise ModelError("no duty code gives a full pulse at G, so the chain's edges are unknown")
    return duty, drive_current, float(np.mean(rises)), float(np.mean(falls))


def edges(time, value, height, start, stop):
    """20 to 80 % rise and fall times of every full pulse inside the window."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    low_up, low_down = measure.crossings(t, v, 0.2 * height)
    high_up, high_down = measure.crossings(t, v, 0.8 * height)
    rises = [end - max(b for b in low_up if b < end) for end in high_up if any(b < end for b in low_up)]
    falls = [end - max(b for b in high_down if b < end) for end in low_down if any(b < end for b in high_down)]
    return rises, falls


# SOURCE EDGES AND DUTY

HOLD_DECK = """\
pewtank switch model with its drain held, for the source's edges
* the same hold as the drive chain's deck: SW at its turn-on level through 20 ohm
Vhold hold 0 {hold}
Rhold hold d 20
Nswitch d 0 switch_model
.model switch_model pt_switch_model ({parameters})
.options method=gear maxord=2
.tran 1p {stop:.6e} 0 {step:.3e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def model_card(parameters):
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))


def hold_runs(folder, osdi, parameters, supply, trials, tag):
    """G of the held switch model for each (rise, fall, duty); returns the waveforms."""
    stop = HOLD_PERIODS * PERIOD
    lines = []
    for k, (rise, fall, duty) in enumerate(trials):
        lines += [f"altermod switch_model rise = {rise:.4e}", f"altermod switch_model fall = {fall:.4e}",
                  f"altermod switch_model duty = {duty:.4f}", "run" if k == 0 else "tran 1p {:.6e} 0 1e-12".format(stop),
                  f"wrdata hold_{tag}_{k}.txt {GATE_PROBE}", "destroy all"]
    text = HOLD_DECK.format(hold=1.18 * supply.vddpa, parameters=model_card({**parameters, "ramp": 0}),
                            stop=stop, step=1e-12, runs="\n".join(lines))
    run_deck(folder, f"hold_{tag}", text, osdi)
    return [measure.read_wrdata(Path(folder) / f"hold_{tag}_{k}.txt", [GATE_PROBE]) for k in range(len(trials))]


def calibrate_source(folder, osdi, blocks):
    """Source edges that give the chain's G edges, and the source duty for each code."""
    supply, parameters, height = blocks.supply, blocks.switch, blocks.height
    tag = supply_tag(supply)
    start, stop = (HOLD_PERIODS - 4) * PERIOD, HOLD_PERIODS * PERIOD
    waves = hold_runs(folder, osdi, parameters, supply, [(e, e, HOLD_DUTY) for e in EDGE_TRIALS], tag)
    rises, falls = [], []
    for data in waves:
        rise, fall = edges(data["time"], data[GATE_PROBE], height, start, stop)
        if not rise or not fall:
            raise ModelError("the held switch model gives no full pulse at its gate")
        rises.append(np.mean(rise))
        falls.append(np.mean(fall))
    rise = float(np.interp(blocks.chain_rise, rises, EDGE_TRIALS))
    fall = float(np.interp(blocks.chain_fall, falls, EDGE_TRIALS))

    # the gate's duty at half VDD sits off the source's by the edges' asymmetry
    data = hold_runs(folder, osdi, parameters, supply, [(rise, fall, HOLD_DUTY)], tag + "_set")[0]
    held = measure.duty_per_period(data["time"], data[GATE_PROBE], supply.vdd / 2, start, PERIOD, 4)
    offset = float(np.mean(held)) - HOLD_DUTY
    source = [None if d < DEAD_DUTY else float(min(max(d - offset, 0.01), 0.95)) for d in blocks.duty]
    return {"rise": rise, "fall": fall}, source, offset


# MODEL DECK

STAND_INS = """\
* STAND-INS
* The switch and its gate drive are the Verilog-A model. The drivers draw their measured
* VDD current, and the bank is its capacitance at f0 with a series resistance for its Q.
.subckt pt_switch G SW VSS
Nswitch SW VSS switch_model
Rgate G VSS 1meg
.ends pt_switch
.subckt pt_capbank X C0 C1 C2 VDD VSS
Cbank X bank 4p
Rbank bank VSS 0.1
.ends pt_capbank
.subckt pt_duty CLK EN D0 D1 D2 D3 LOW P RUN VDD VSS
Idrive VDD VSS 40m
Rlow LOW VSS 1meg
Rp P VSS 1meg
Rrun RUN VSS 1meg
.ends pt_duty
.subckt pt_predrv P Q VDD VSS
Rq Q VSS 1meg
.ends pt_predrv
.subckt pt_final Q G RUN LOW VDD VSS
Rg G VSS 1meg
.ends pt_final
"""

MODEL_DECK = """\
pewtank model deck, {supply}
.include {header}
{passive}
{stand_ins}
.include {root}/spice/pewtank_core.spice
.include {root}/spice/pewtank.spice
.model switch_model pt_switch_model ({card})

{top}

.options method=gear maxord=2
.tran 2p {stop:.6e} {start:.6e} {step:.3e}
.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def subcircuits(netlist_text, names):
    """The first definition of each named subcircuit in a netlist, as text."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I):
        name = match[1].lower()
        if name in names and name not in found:
            found[name] = match[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the netlist defines no {', '.join(missing)}")
    return "\n".join(found[name] for name in names)


@dataclass(frozen=True)
class Point:
    duty_code: int
    cap_code: int
    vdd: float
    vddpa: float
    pout_dbm: float
    drain_efficiency_pct: float
    vds_peak_v: float
    pdc_vdd_mw: float
    pdc_vddpa_mw: float

    @property
    def pdc_total_mw(self):
        return self.pdc_vdd_mw + self.pdc_vddpa_mw


def dead_point(duty, cap, supply):
    return Point(duty, cap, supply.vdd, supply.vddpa, -math.inf, 0.0, supply.vddpa, 0.0, 0.0)


@dataclass
class Model:
    """The model at one supply: its parameters and the figures of each code pair run."""
    blocks: Blocks
    source: dict
    duty_source: list
    duty_offset: float

    @property
    def supply(self):
        return self.blocks.supply

    @property
    def c_ds(self):
        """Drain capacitance with the gate low and the drain at 0 V."""
        switch = self.blocks.switch
        return switch["cfix"] + switch["cj0"] + switch["cgd"]

    def parameters(self, duty_code):
        return {**self.blocks.switch, **self.source, "ramp": RAMP, "f0": F0,
                "duty": self.duty_source[duty_code] or 0.01}


def characterise(folder, header, netlist, supply, osdi):
    blocks = block_decks(folder, header, netlist, supply)
    source, duty_source, offset = calibrate_source(folder, osdi, blocks)
    return Model(blocks, source, duty_source, offset)


def model_deck(model, header, netlist_text, top, pairs, tag):
    """One ngspice run over the code pairs; each pair writes its waveform over the measured periods."""
    supply = model.supply
    runs = []
    for k, (duty, cap) in enumerate(pairs):
        c, q = model.blocks.bank[cap]
        runs += [f"alter c.xpa.xcore.xbank.cbank = {c:.6e}",
                 f"alter r.xpa.xcore.xbank.rbank = {1 / (2 * math.pi * F0 * c * q):.6e}",
                 f"alter i.xpa.xcore.xduty.idrive = {model.blocks.drive_current[duty]:.6e}",
                 f"altermod switch_model duty = {model.parameters(duty)['duty']:.5f}",
                 "run" if k == 0 else f"tran 2p {model_stop():.6e} {model_start():.6e} {STEP:.3e}",
                 f"wrdata {wave_name(tag, duty, cap)} {' '.join(VECTORS)}",
                 "destroy all"]
    return MODEL_DECK.format(supply=supply, header=header, passive=subcircuits(netlist_text, PASSIVE),
                             stand_ins=STAND_INS, root=ROOT, card=model_card(model.parameters(pairs[0][0])),
                             top=top, stop=model_stop(), start=model_start(), step=STEP,
                             vectors=" ".join(VECTORS), runs="\n".join(runs))


def model_start():
    return SETTLE - 20e-12


def model_stop():
    return SETTLE + MEASURED_PERIODS * PERIOD + 20e-12


def wave_name(tag, duty, cap):
    return f"model_{tag}_d{duty}_c{cap}.txt"


def point_figures(data, duty, cap, supply, load=LOAD):
    time = data["time"]
    start, stop = SETTLE, SETTLE + MEASURED_PERIODS * PERIOD
    pout = measure.harmonic_power(time, data["v(rfout)"], F0, 1, start, MEASURED_PERIODS, load)
    pdc_vdd = measure.supply_power(time, data["v(vdd_src)"], -data["i(vvdd)"], start, stop)
    pdc_vddpa = measure.supply_power(time, data["v(vddpa_src)"], -data["i(vvddpa)"], start, stop)
    if pdc_vddpa <= 0:
        raise ModelError(f"the model draws no VDDPA power at duty code {duty}, cap code {cap}")
    return Point(duty, cap, supply.vdd, supply.vddpa, measure.dbm(pout), 100 * pout / pdc_vddpa,
                 measure.peak(time, data["v(xpa.sw)"], start, stop), 1e3 * pdc_vdd, 1e3 * pdc_vddpa)


def simulate(folder, model, header, netlist, top, osdi, pairs, load=LOAD):
    """Model figures of the code pairs at the model's supply; dead duty codes are not run.

    top is the deck's top level with its supplies and load, which must be the model's
    supply and the given load.
    """
    folder = Path(folder)
    supply = model.supply
    tag = f"{supply_tag(supply)}_{load:g}"
    live = [(d, c) for d, c in pairs if model.duty_source[d] is not None]
    points = {(d, c): dead_point(d, c, supply) for d, c in pairs if model.duty_source[d] is None}
    if live:
        text = model_deck(model, header, Path(netlist).read_text(), top, live, tag)
        run_deck(folder, f"model_{tag}", text, osdi)
        for duty, cap in live:
            path = folder / wave_name(tag, duty, cap)
            try:
                data = measure.read_wrdata(path, VECTORS)
                points[duty, cap] = point_figures(data, duty, cap, supply, load)
            except measure.MeasureError as error:
                raise ModelError(f"model run at duty code {duty}, cap code {cap}: {error}") from error
            path.unlink()
    return points


# GRID FILES

GRID_FIELDS = ("duty_code", "cap_code", "vdd", "vddpa", "pout_dbm", "drain_efficiency_pct", "vds_peak_v",
               "pdc_vdd_mw", "pdc_vddpa_mw")


def write_grid(path, points):
    lines = [",".join(GRID_FIELDS)]
    for key in sorted(points):
        point = points[key]
        lines.append(",".join(f"{getattr(point, name)}" for name in GRID_FIELDS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_grid(path):
    """Model figures by (duty code, cap code) from a grid file that pa wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0].split(",")) != GRID_FIELDS:
        raise ModelError(f"{path} does not start with the grid's header")
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ModelError(f"{path} line {number} is not numeric") from error
        if len(values) != len(GRID_FIELDS):
            raise ModelError(f"{path} line {number} has {len(values)} fields")
        point = Point(int(values[0]), int(values[1]), *values[2:])
        points[point.duty_code, point.cap_code] = point
    if len(points) != len(DUTY_CODES) * len(CAP_CODES):
        raise ModelError(f"{path} holds {len(points)} code pairs, not {len(DUTY_CODES) * len(CAP_CODES)}")
    return points


def grid_name(supply):
    return f"model_grid_{supply_tag(supply)}.csv"
