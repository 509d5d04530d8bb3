"""Output power and drain efficiency against supply, temperature and load at the trimmed codes, as the study bench sweep."""

import csv
import os
import re
import sys
from pathlib import Path

from pewtank import model, pa, study

ROOT = Path(__file__).resolve().parent.parent
CODES = ROOT / "benches" / "trim_table.csv"
SUPPLIES = (1.71, 1.80, 1.89)
LOADS = (25.0, 35.0, 50.0, 71.0, 100.0)   # VSWR 2 at both ends, resistive
NOMINAL = 1.80

# transistor points beside the model: (supply, load) at 25 C, and the nominal point at the other temperatures
TRANSISTOR_POINTS = {25: [(1.71, 50.0), (1.89, 50.0), (1.80, 25.0), (1.80, 100.0)]}
OTHER_TEMPERATURE_POINTS = [(1.80, 50.0)]


def trimmed_codes(corner, path=CODES):
    """Duty and cap codes of the corner from the trim table."""
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise SystemExit(f"sweep: cannot read the trim table: {error}") from error
    for row in rows:
        if row.get("corner") == corner:
            try:
                return int(row["duty_code"]), int(row["cap_code"])
            except (KeyError, ValueError) as error:
                raise SystemExit(f"sweep: the trim table's row for {corner} is not two codes") from error
    raise SystemExit(f"sweep: the trim table has no row for {corner}")


def bench():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = round(float(os.environ["SIGNOFF_TEMP"]))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    duty, cap = trimmed_codes(corner)
    print(f"# {corner} at {temperature} C, trimmed codes: duty {duty}, cap {cap}")
    try:
        osdi = model.compile_switch(folder)
        fitted = {}
        for volts in SUPPLIES:
            supply = pa.Supply(volts, volts)
            fitted[volts] = model.characterise(folder, header, netlist, supply, osdi)
            point = model.simulate(folder, fitted[volts], header, netlist, pa.top_level(0, 0, supply), osdi,
                                   [(duty, cap)])[duty, cap]
            show("model", temperature, volts, pa.LOAD, point)
        nominal = pa.Supply(NOMINAL, NOMINAL)
        for load in LOADS:
            point = model.simulate(folder, fitted[NOMINAL], header, netlist, pa.top_level(0, 0, nominal, load),
                                   osdi, [(duty, cap)], load)[duty, cap]
            show("model", temperature, NOMINAL, load, point)
    except model.ModelError as error:
        raise SystemExit(f"sweep: {error}") from error
    for volts, load in TRANSISTOR_POINTS.get(temperature, OTHER_TEMPERATURE_POINTS):
        show("transistors", temperature, volts, load, pa.simulate(folder, duty, cap, pa.Supply(volts, volts), load))


def show(source, temperature, volts, load, point):
    print(f"point source={source} temp={temperature} vdd={volts:.2f} load={load:g} "
          f"pout={point.pout_dbm:.3f} de={point.drain_efficiency_pct:.2f} peak={point.vds_peak_v:.3f}")


# REPORT

def points(log):
    rows = []
    for line in log.splitlines():
        if line.startswith("point "):
            fields = dict(re.findall(r"(\w+)=(\S+)", line))
            try:
                rows.append({"source": fields["source"], "temp": int(fields["temp"]), "vdd": float(fields["vdd"]),
                             "load": float(fields["load"]), "pout": float(fields["pout"]),
                             "de": float(fields["de"]), "peak": float(fields["peak"])})
            except (KeyError, ValueError) as error:
                raise SystemExit(f"sweep: cannot read the line '{line}'") from error
    return rows


def report(run, rst):
    folders = sorted((Path(run) / "spec" / "sweep").glob("tt*"))
    rows = []
    for folder in folders:
        try:
            rows += points((folder / "command.log").read_text())
        except OSError as error:
            raise SystemExit(f"sweep: {error}") from error
    temperatures = sorted({row["temp"] for row in rows})
    if temperatures != [-40, 25, 85]:
        raise SystemExit(f"sweep: the runs cover {temperatures} C, not -40, 25 and 85 C")

    # the nominal point is in both sweeps; keep it once
    unique = {}
    for row in rows:
        unique.setdefault((row["source"], row["temp"], row["vdd"], row["load"]), row)
    rows = list(unique.values())

    def table(title, selected, key, label):
        rule = "=====  ======  ===========  =====  =====  ====="
        lines = [title, "-" * len(title), "", rule,
                 f"temp   {label:<6}  source       Pout   DE     peak",
                 "(C)                         (dBm)  (%)    (V)", rule]
        for row in sorted(selected, key=lambda r: (r["temp"], r[key], r["source"])):
            lines.append(f"{row['temp']:>5}  {row[key]:>6g}  {row['source']:<11}  {row['pout']:>5.2f}  "
                         f"{row['de']:>5.1f}  {row['peak']:>5.2f}")
        lines += [rule, ""]
        return lines

    lines = [
        ".. Generated by pewtank/sweep.py (make sweeps) from the sweep runs in",
        f".. {run}; edit the generator, not this file.",
        "",
        "Sweeps at the trimmed codes",
        "===========================",
        "",
        "The tt codes of the trim table held while the supply (both rails together), the",
        "temperature and the load move. Model rows come from the Verilog-A model with its",
        "parameters fitted at that temperature and supply; transistor rows from the whole",
        "circuit with the extracted switch, bank and final stages. The model's peak is over its",
        "measured periods, the transistors' over the whole run. The transistors at 25 C, 1.8 V",
        "and 50 ohm are the trim table's tt row.",
        "",
    ]
    lines += table("Supply", [r for r in rows if r["load"] == pa.LOAD], "vdd", "VDD")
    lines += table("Load at 1.8 V", [r for r in rows if r["vdd"] == NOMINAL], "load", "ohm")
    Path(rst).write_text("\n".join(lines))


def main(argv=None):
    study.main(argv, "sweep", __doc__, bench, report)


if __name__ == "__main__":
    sys.exit(main())
