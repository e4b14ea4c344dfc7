#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# match.py  first sizes of the input match and M1
# -----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coils    # noqa: E402
import devices  # noqa: E402

E12 = (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2)
M1_KEY = ("nmos", 0.13, 0.65)

# M2 carries M1's current at about M1's density, so its source admittance is taken as gm1
CASCODE_GM = 1.0
MILLER = 2.0


def e12(value):
    """Nearest E12 value, in the value's own units."""
    if value <= 0:
        raise ValueError(f"no E12 value for {value}")
    decade = 10 ** math.floor(math.log10(value))
    candidates = [step * decade * scale for step in E12 for scale in (0.1, 1, 10)]
    return min(candidates, key=lambda candidate: abs(math.log(candidate / value)))


def gate_impedance(frequency, gm, cgs_eff, cgd, k):
    """Impedance into M1's gate: Cgs,eff across gate-source, Cgd to the cascode node, Ls as its coil."""
    omega = 2 * math.pi * frequency
    source = complex(coils.one_port_y(k, frequency))
    cascode = gm * CASCODE_GM
    gs, gd = 1j * omega * cgs_eff, 1j * omega * cgd

    # nodes gate, source, drain; M1 current gm (vg - vs) from drain to source
    matrix = np.array([[gs + gd,  -gs,                 -gd],
                       [-gs - gm, gs + source + gm,    0],
                       [gm - gd,  -gm,                 gd + cascode]], dtype=complex)
    voltages = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
    return voltages[0]


def input_impedance(frequency, gm, cgs_eff, cgd, k, lg, lg_q, pad, cin):
    """Zin at the board side of Lg: Lg, pad shunt, Cin, then the degenerated gate."""
    omega = 2 * math.pi * frequency
    branch = 1 / (1j * omega * cin) + gate_impedance(frequency, gm, cgs_eff, cgd, k)
    node = 1 / (1 / branch + 1j * omega * pad)
    return omega * lg / lg_q + 1j * omega * lg + node


def size(density, args, table):
    omega = 2 * math.pi * args.frequency
    width = args.current / density * 1e6
    gm_id = devices.at(table, "id_ua_um", density, "gm_id")
    gm = gm_id * args.current
    cgs = devices.at(table, "id_ua_um", density, "cgs_ff_um") * width * 1e-15
    cgd = devices.at(table, "id_ua_um", density, "cgd_ff_um") * width * 1e-15
    gamma = devices.at(table, "id_ua_um", density, "gamma")
    vgs = devices.at(table, "id_ua_um", density, "vgs_v")

    # first estimate from the specification's equations
    cgs_eff = 1 / (omega * args.source * args.qin)
    cex = cgs_eff - cgs - MILLER * cgd
    ls = args.source * cgs_eff / gm
    series = 1 / (1 / cgs_eff + 1 / args.cin)
    lg_exact = 1 / (omega ** 2 * series) - ls
    lg = e12(lg_exact * 1e9) * 1e-9

    # Lg fixed at E12: solve Ls (as its coil) and Cex for Zin = source
    def mismatch(unknown):
        k, extra = unknown[0], unknown[1] * 1e-15
        z = input_impedance(args.frequency, gm, cgs + extra, cgd, k, lg, args.lg_q, args.pad,
                            args.cin)
        return [(z.real - args.source) / args.source, z.imag / args.source]

    start = [ls / coils.INDUCTANCE, cex * 1e15]
    solution, info, flag, message = fsolve(mismatch, start, full_output=True)
    if flag != 1 or max(abs(value) for value in mismatch(solution)) > 1e-6:
        raise RuntimeError(f"match did not solve at {density} uA/um: {message}")
    k, cex_final = solution[0], solution[1] * 1e-15
    cgs_eff_final = cgs + cex_final
    source_y = complex(coils.one_port_y(k, args.frequency))
    source_z = 1 / source_y
    leff = source_z.imag / omega
    resistance = gm * leff / cgs_eff_final
    qin = 1 / (omega * resistance * cgs_eff_final)
    device = gamma / (resistance * gm * qin ** 2)
    passive = (omega * lg / args.lg_q + source_z.real) / args.source
    z = input_impedance(args.frequency, gm, cgs_eff_final, cgd, k, lg, args.lg_q, args.pad, args.cin)

    return {
        "ID/W uA/um":       (density, "{:.1f}"),
        "W1 um":            (width, "{:.0f}"),
        "VGS V":            (vgs, "{:.3f}"),
        "gm1 mS":           (gm * 1e3, "{:.1f}"),
        "gm/ID 1/V":        (gm_id, "{:.2f}"),
        "Cgs1 fF":          (cgs * 1e15, "{:.0f}"),
        "Cgd1 fF":          (cgd * 1e15, "{:.0f}"),
        "gamma":            (gamma, "{:.2f}"),
        "first Cex fF":     (cex * 1e15, "{:.0f}"),
        "first Ls nH":      (ls * 1e9, "{:.3f}"),
        "first Lg nH":      (lg_exact * 1e9, "{:.2f}"),
        "Lg E12 nH":        (lg * 1e9, "{:.1f}"),
        "Lg series R ohm":  (omega * lg / args.lg_q, "{:.2f}"),
        "Ls k":             (k, "{:.3f}"),
        "Ls nH":            (k * coils.INDUCTANCE * 1e9, "{:.3f}"),
        "Ls Leff nH":       (leff * 1e9, "{:.3f}"),
        "Cex fF":           (cex_final * 1e15, "{:.0f}"),
        "Cgs,eff fF":       (cgs_eff_final * 1e15, "{:.0f}"),
        "fT,eff GHz":       (gm / cgs_eff_final / (2 * math.pi) / 1e9, "{:.2f}"),
        "wT Ls ohm":        (resistance, "{:.1f}"),
        "Zgate ohm":        (gate_impedance(args.frequency, gm, cgs_eff_final, cgd, k),
                             "{0.real:.1f}{0.imag:+.1f}j"),
        "Zin ohm":          (z, "{0.real:.1f}{0.imag:+.1f}j"),
        "Qin, Rs = wT Ls":  (qin, "{:.2f}"),
        "Qin, Rs = source": (1 / (omega * args.source * cgs_eff_final), "{:.2f}"),
        "NF M1 dB":         (10 * math.log10(1 + device), "{:.2f}"),
        "NF +Lg,Ls dB":     (10 * math.log10(1 + device + passive), "{:.2f}"),
        "feasible":         ("yes" if cex_final >= 0 else "no, Cex < 0", "{}"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="first sizes of the input match and M1")
    parser.add_argument("--density", type=float, nargs="+", default=[12.5, 25.0],
                        help="M1 drain current density, uA/um")
    parser.add_argument("--current", type=float, default=5e-3, help="stage-1 current, A")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default=str(devices.TABLES))
    parser.add_argument("--frequency", type=float, default=2.45e9)
    parser.add_argument("--source", type=float, default=50.0, help="source resistance, ohm")
    parser.add_argument("--qin", type=float, default=2.0, help="target input Q")
    parser.add_argument("--pad", type=float, default=150e-15, help="pad shunt at RFIN, F")
    parser.add_argument("--cin", type=float, default=1.44e-12, help="input coupling capacitor, F")
    parser.add_argument("--lg-q", type=float, default=40.0, help="quality factor of Lg")
    args = parser.parse_args(argv)

    table = devices.read_table(devices.table_path(args.corner, args.tables))[M1_KEY]
    columns = [size(density, args, table) for density in args.density]

    print(f"M1 at {args.corner}, VDS 0.65 V, L 0.13 um, stage current {args.current * 1e3:g} mA; "
          f"Qin target {args.qin:g}, pad {args.pad * 1e15:g} fF, Cin {args.cin * 1e12:g} pF, "
          f"Lg Q {args.lg_q:g}")
    print("NF M1 is 1 + gamma/(Rs gm Qin^2) with Rs = wT Ls and gamma = Sid/(4kT gm) from the "
          "model; +Lg,Ls adds their series loss over the source")
    for name in columns[0]:
        cells = [column[name][1].format(column[name][0]) for column in columns]
        print(f"{name:<18}" + "".join(f"{cell:>16}" for cell in cells))


if __name__ == "__main__":
    main()
