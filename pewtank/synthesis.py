"""Closed-form synthesis of the idealized inverse class-E stage at any duty ratio.

Equations are those of Wang, Foo and He, "Derivation of Closed-Form Design
Equations for Idealized Operation of Inverse Class-E Power Amplifiers at Any
Duty Ratio", Section II. Equation numbers below are the paper's.
"""

import argparse
import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Design:
    duty: float
    vdd: float
    f0: float
    q_p: float
    phi: float  # rad
    beta: float
    p_out: float  # W
    v_out: float  # V, amplitude at the load
    i_out: float  # A, amplitude at the load
    r_load: float
    i_dc: float
    l_series: float  # H, the switch's series coil L
    c_comp: float  # F, the compensating capacitor C
    l_tank: float
    c_tank: float
    v_sw_peak: float
    i_sw_peak: float
    v_sw_turn_on: float
    i_sw_rms: float

    @property
    def p_out_dbm(self):
        return 10 * math.log10(self.p_out / 1e-3)


def phase(duty):
    """Load phase phi of equation 10, on the branch that gives beta > 0."""
    if not 0 < duty < 1:
        raise ValueError(f"duty ratio {duty} is outside (0, 1)")
    x = 2 * math.pi * duty
    numerator = 1 - x * math.sin(x) - math.cos(x)
    denominator = x * math.cos(x) - math.sin(x)
    phi = math.atan2(numerator, denominator)

    # equation 10 fixes phi only to n pi; I_o > 0 in equation 9 picks the branch
    if math.sin(x + phi) <= 0:
        phi -= math.pi
    if phi <= -math.pi:
        phi += 2 * math.pi
    return phi


def switch_current(t, design):
    """Switch current of equation 5 at time t in one period."""
    w = 2 * math.pi * design.f0
    if not 0 < w * t <= 2 * math.pi * design.duty:
        return 0.0
    phi = design.phi
    return (design.vdd * t + design.v_out / w * (math.cos(w * t + phi) - math.cos(phi))) / design.l_series


def synthesize(duty, vdd, f0, q_p, p_out=None, r_load=None, points=2000):
    """Design at duty ratio D for a given output power or a given load."""
    if (p_out is None) == (r_load is None):
        raise ValueError("give exactly one of p_out and r_load")
    if vdd <= 0 or f0 <= 0 or q_p <= 0:
        raise ValueError("vdd, f0 and q_p must be positive")
    phi = phase(duty)
    x = 2 * math.pi * duty
    w = 2 * math.pi * f0
    beta = 1 / math.sin(x + phi)  # 15
    v_out = beta * vdd
    if p_out is None:
        p_out = v_out**2 / (2 * r_load)
    r_load = v_out**2 / (2 * p_out)
    i_out = 2 * p_out / vdd * math.sin(x + phi)  # 9

    # series coil and compensating capacitor
    bracket_l = 1 + 2 * (math.pi * duty) ** 2 - beta * (math.sin(phi) + x * math.cos(phi))
    l_series = vdd**2 / (2 * p_out) * bracket_l / (math.pi * w)  # 22
    bracket_c = (1 - 1 / beta**2) * x - math.cos(phi) / beta + math.sin(phi) * math.cos(phi)
    c_comp = bracket_c / (2 * math.pi * w**2 * l_series)  # 23
    i_dc = vdd / (w * l_series) * bracket_l / (2 * math.pi)  # 18

    # parallel tank
    l_tank = r_load / (w * q_p)  # 24
    c_tank = q_p / (w * r_load)  # 25

    # switch stress
    v_sw_peak = vdd * (1 + beta)  # 13
    theta = math.asin(1 / beta)
    i_sw_peak = vdd / (w * l_series) * (theta + beta * math.cos(theta) - beta * math.cos(phi) - phi)  # 11
    v_sw_turn_on = vdd - v_out * math.sin(phi)  # 6 at t = 0

    design = Design(duty, vdd, f0, q_p, phi, beta, p_out, v_out, i_out, r_load, i_dc, l_series,
                    c_comp, l_tank, c_tank, v_sw_peak, i_sw_peak, v_sw_turn_on, 0.0)
    period = 1 / f0
    step = period / points
    square = sum(switch_current((k + 0.5) * step, design) ** 2 for k in range(points)) / points
    return Design(**{**design.__dict__, "i_sw_rms": math.sqrt(square)})


def report(design):
    rows = [
        ("duty ratio D", f"{design.duty:.3f}"),
        ("supply", f"{design.vdd:.3f} V"),
        ("carrier", f"{design.f0 / 1e9:.3f} GHz"),
        ("phi", f"{math.degrees(design.phi):.2f} deg"),
        ("beta", f"{design.beta:.3f}"),
        ("output power", f"{design.p_out * 1e3:.1f} mW ({design.p_out_dbm:.2f} dBm)"),
        ("V_o, I_o", f"{design.v_out:.3f} V, {design.i_out * 1e3:.1f} mA"),
        ("load R", f"{design.r_load:.2f} ohm"),
        ("I_D", f"{design.i_dc * 1e3:.1f} mA"),
        ("L", f"{design.l_series * 1e9:.4f} nH"),
        ("C", f"{design.c_comp * 1e12:.3f} pF"),
        ("L_P", f"{design.l_tank * 1e9:.4f} nH"),
        ("C_P", f"{design.c_tank * 1e12:.3f} pF"),
        ("switch peak voltage", f"{design.v_sw_peak:.3f} V"),
        ("switch peak current", f"{design.i_sw_peak * 1e3:.1f} mA"),
        ("switch voltage at turn-on", f"{design.v_sw_turn_on:.3f} V"),
        ("switch rms current", f"{design.i_sw_rms * 1e3:.1f} mA"),
    ]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Inverse class-E design at any duty ratio")
    parser.add_argument("--duty", type=float, default=0.40)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--f0", type=float, default=2.4e9)
    parser.add_argument("--qp", type=float, default=5.0)
    target = parser.add_mutually_exclusive_group()
    target.add_argument("--load", type=float, help="load resistance R in ohm")
    target.add_argument("--pout", type=float, help="output power in W")
    parser.add_argument("--peak-at", type=float, default=1.89,
                        help="also give the peak switch voltage at this supply")
    args = parser.parse_args(argv)
    if args.pout is None and args.load is None:
        args.load = 50.0
    design = synthesize(args.duty, args.vdd, args.f0, args.qp, p_out=args.pout, r_load=args.load)
    print(report(design))
    if args.peak_at:
        scaled = design.v_sw_peak * args.peak_at / args.vdd
        print(f"switch peak voltage at {args.peak_at:.2f} V  {scaled:.3f} V")


if __name__ == "__main__":
    main()
