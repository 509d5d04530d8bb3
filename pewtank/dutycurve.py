"""Output power and drain efficiency against duty code at the trimmed cap code, model and transistors, as the study bench dutycurve."""

import os
import sys
from pathlib import Path

from pewtank import model, pa, trim, trimtable

TRANSISTOR_CODES = (6, 9, 12, 15)


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = pa.bench_supply()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    duty, cap = trimtable.trimmed_codes(corner)
    print(f"# {corner} at {supply}, trimmed codes: duty {duty}, cap {cap}")
    try:
        osdi = model.compile_switch(folder)
        fitted = model.characterise(folder, header, netlist, supply, osdi)
        points = model.simulate(folder, fitted, header, netlist, pa.top_level(0, 0, supply), osdi,
                                [(code, cap) for code in trim.DUTY_CODES])
    except model.ModelError as error:
        raise SystemExit(f"dutycurve: {error}") from error
    for code in trim.DUTY_CODES:
        point = points[code, cap]
        if point.pdc_vddpa_mw > 0:
            show("model", code, cap, fitted.blocks.duty[code], point)
    errors = []
    for code in TRANSISTOR_CODES:
        result = pa.simulate(folder, code, cap, supply)
        show("transistors", code, cap, result.duty_g, result)
        if result.pdc_vddpa_mw > 0.1 and points[code, cap].pdc_vddpa_mw > 0:
            errors.append(abs(points[code, cap].pout_dbm - result.pout_dbm))
    print(f"model_error_max_db = {max(errors) if errors else float('nan'):.4f}")


def show(source, duty, cap, duty_g, point):
    print(f"curve source={source} duty={duty} cap={cap} d_g={duty_g:.4f} pout={point.pout_dbm:.3f} "
          f"de={point.drain_efficiency_pct:.2f} peak={point.vds_peak_v:.3f}")


if __name__ == "__main__":
    sys.exit(main())
