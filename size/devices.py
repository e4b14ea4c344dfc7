#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# devices.py  sg13_lv MOS sizing tables from ngspice sweeps
# -----------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nilda.limits.toml"
TABLES = Path(__file__).resolve().parent / "tables"
BOLTZMANN = 1.380649e-23

# sweep set
WIDTH_UM = 10.0
FINGERS = {0.13: 4, 1.0: 1}
LENGTHS_UM = (0.13, 1.0)
DRAIN_VOLTAGES = (0.05, 0.5, 0.65, 1.15)
VGS_STEP = 0.025
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# design roles: device, length, drain voltage, densities read in uA/um
ROLES = {
    "M1 input":    ("nmos", 0.13, 0.65, (12.5, 25.0)),
    "M2 cascode":  ("nmos", 0.13, 0.5,  (12.5, 25.0)),
    "M3 output":   ("nmos", 0.13, 1.15, (12.5, 25.0)),
    "bias n":      ("nmos", 1.0,  0.65, (2.5, 5.0)),
    "bias p":      ("pmos", 1.0,  0.65, (2.5, 5.0)),
}
SWITCHES = {
    "switch n":    ("nmos", 0.13, 0.05),
    "switch p":    ("pmos", 0.13, 0.05),
    "switch n 1um": ("nmos", 1.0, 0.05),
    "switch p 1um": ("pmos", 1.0, 0.05),
}
SWITCH_NODE_V = 0.6

OPERATING = ("gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "sid", "vth")
COLUMNS = ("device", "l_um", "vds_v", "vgs_v", "id_ua_um", "gm_id", "ft_ghz", "cgs_ff_um",
           "cgd_ff_um", "cgg_ff_um", "gm_gds", "vth_v", "gamma")


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    found = []
    for corner in limits["corner"]:
        found.append({"name": corner["name"], "process": corner["process"],
                      "vdd": float(corner["vdd"]), "temp": float(corner["temp"])})
    if not found:
        raise RuntimeError(f"no corners in {LIMITS}")
    return found


def tag(kind, length, vds):
    return f"{kind[0]}{round(length * 100):03d}_{round(vds * 100):03d}"


def instance(kind, name):
    return f"@n.x{name}.n{KINDS[kind]}"


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------
def sweep_deck(corner):
    vdd = corner["vdd"]
    lines = [f"* nilda sizing sweep, corner {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             "VG  gn 0 0",
             "EGP gp 0 gn 0 -1",
             ""]
    saves = []
    sweeps = []

    # swept devices: PMOS biased below ground, so every source sits at 0
    for kind in KINDS:
        sign = 1 if kind == "nmos" else -1
        gate = "gn" if kind == "nmos" else "gp"
        for length in LENGTHS_UM:
            for vds in DRAIN_VOLTAGES:
                name = tag(kind, length, vds)
                lines.append(f"VD{name} d{name} 0 {sign * vds}")
                lines.append(f"X{name} d{name} {gate} 0 0 {KINDS[kind]} w={WIDTH_UM}u "
                             f"l={length}u ng={FINGERS[length]}")
                saves.append(f"i(vd{name})")
                saves.extend(f"{instance(kind, name)}[{var}]" for var in OPERATING)
                sweeps.append((kind, length, vds, name))

    # leakage at full supply, single and two-device stack, gates at 0
    lines.append("")
    for kind in KINDS:
        sign = 1 if kind == "nmos" else -1
        model = KINDS[kind]
        for length in LENGTHS_UM:
            name = f"{kind[0]}{round(length * 100):03d}"
            lines.append(f"VL{name} l{name} 0 {sign * vdd}")
            lines.append(f"XL{name} l{name} 0 0 0 {model} w={WIDTH_UM}u l={length}u "
                         f"ng={FINGERS[length]}")
            lines.append(f"VS{name} s{name} 0 {sign * vdd}")
            lines.append(f"XS{name}a s{name} 0 m{name} 0 {model} w={WIDTH_UM}u l={length}u "
                         f"ng={FINGERS[length]}")
            lines.append(f"XS{name}b m{name} 0 0 0 {model} w={WIDTH_UM}u l={length}u "
                         f"ng={FINGERS[length]}")
            saves.extend([f"i(vl{name})", f"i(vs{name})"])

    count = round(vdd / VGS_STEP)
    stop = count * VGS_STEP
    lines += ["",
              ".control",
              "set num_threads=1",
              "save " + " ".join(saves),
              f"dc VG 0 {stop:.4f} {VGS_STEP}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(saves),
              ".endc",
              ".end", ""]
    return "\n".join(lines), saves, sweeps, count + 1


# -----------------------------------------------------------------------------
# sweep one corner
# -----------------------------------------------------------------------------
def sweep(corner, folder=None):
    deck, saves, sweeps, points = sweep_deck(corner)
    text = spice.run(deck, ["sweep.txt"], folder=folder)["sweep.txt"]
    data = spice.read_wrdata(text, saves)
    if len(data["scale"]) != points:
        raise RuntimeError(f"{corner['name']}: {len(data['scale'])} sweep points, expected {points}")
    kelvin = corner["temp"] + 273.15

    rows = []
    for kind, length, vds, name in sweeps:
        sign = 1 if kind == "nmos" else -1
        op = {var: data[f"{instance(kind, name)}[{var}]"] for var in OPERATING}
        drain = -sign * data[f"i(vd{name})"]
        cgs = op["cgs"] + op["cgsol"]
        cgd = op["cgd"] + op["cgdol"]
        cgg = op["cgg"] + op["cgsol"] + op["cgdol"]
        for index, vgs in enumerate(data["scale"]):
            current = drain[index]
            gm = op["gm"][index]
            rows.append({
                "device": kind, "l_um": length, "vds_v": vds, "vgs_v": round(vgs, 4),
                "id_ua_um": current / WIDTH_UM * 1e12 / 1e6,
                "gm_id": gm / current if current > 0 else float("nan"),
                "ft_ghz": gm / (2 * math.pi * cgg[index]) / 1e9,
                "cgs_ff_um": cgs[index] / WIDTH_UM * 1e15,
                "cgd_ff_um": cgd[index] / WIDTH_UM * 1e15,
                "cgg_ff_um": cgg[index] / WIDTH_UM * 1e15,
                "gm_gds": gm / op["gds"][index],
                "vth_v": abs(op["vth"][index]),
                "gamma": op["sid"][index] / (4 * BOLTZMANN * kelvin * gm) if gm > 0 else float("nan"),
            })

    leakage = {}
    for kind in KINDS:
        sign = 1 if kind == "nmos" else -1
        for length in LENGTHS_UM:
            name = f"{kind[0]}{round(length * 100):03d}"
            single = -sign * data[f"i(vl{name})"][0]
            stack = -sign * data[f"i(vs{name})"][0]
            leakage[(kind, length)] = {"single": single, "stack": stack}
    return rows, leakage


# -----------------------------------------------------------------------------
# table files
# -----------------------------------------------------------------------------
def table_path(name, folder=TABLES):
    return Path(folder) / f"mos_{name}.csv"


def write_table(corner, rows, folder=TABLES):
    path = table_path(corner["name"], folder)
    with path.open("w", newline="") as handle:
        handle.write("# generated by size/devices.py (ngspice DC sweep of sg13_lv MOS); do not edit\n")
        handle.write(f"# corner {corner['name']}: mos_{corner['process']}, {corner['temp']:g} C, "
                     f"VDD {corner['vdd']:.2f} V; W {WIDTH_UM:g} um, ng 4 at L 0.13 um, ng 1 at "
                     f"L 1 um; PMOS voltages as magnitudes; Cgs, Cgd, Cgg include overlap\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["device"], f"{row['l_um']:g}", f"{row['vds_v']:g}",
                             f"{row['vgs_v']:.3f}"]
                            + [f"{row[key]:.5g}" for key in COLUMNS[4:]])
    return path


def read_table(path):
    """A mos_CORNER.csv as {(device, l_um, vds_v): {column: array}}; raises when garbled."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by size/devices.py"):
        raise ValueError(f"{path}: not a generated device table")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.reader(body)
    header = next(reader, None)
    if tuple(header or ()) != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {header}")
    groups = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields")
        key = (fields[0], float(fields[1]), float(fields[2]))
        if key[0] not in KINDS:
            raise ValueError(f"{path}: row {number} names device {fields[0]}")
        values = [float(field) for field in fields[3:]]
        group = groups.setdefault(key, {name: [] for name in COLUMNS[3:]})
        for name, value in zip(COLUMNS[3:], values):
            group[name].append(value)
    if not groups:
        raise ValueError(f"{path}: no rows")
    tables = {}
    for key, group in groups.items():
        arrays = {name: np.array(values) for name, values in group.items()}
        if np.any(np.diff(arrays["vgs_v"]) <= 0):
            raise ValueError(f"{path}: VGS not rising for {key}")
        tables[key] = arrays
    return tables


def at(table, along, value, column):
    """column of one device table at along = value, linear between rows on the rising part."""
    x = table[along]
    y = table[column]
    valid = np.isfinite(x) & np.isfinite(y)
    if along == "gm_id":
        # gm/ID falls with VGS above weak inversion; use that branch only
        start = int(np.nanargmax(np.where(valid, x, -np.inf)))
        x, y, valid = x[start:][::-1], y[start:][::-1], valid[start:][::-1]
    x, y = x[valid], y[valid]

    # junction leakage makes ID dip near VGS = 0; keep the rising part above it
    if along != "gm_id":
        falling = np.nonzero(np.diff(x) <= 0)[0]
        if len(falling) and x[falling[-1] + 1] < 0.01 * x[-1]:
            x, y = x[falling[-1] + 1:], y[falling[-1] + 1:]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise ValueError(f"{along} is not monotonic over the table")
    if not x[0] <= value <= x[-1]:
        raise ValueError(f"{along} = {value} is outside the table ({x[0]:.4g} to {x[-1]:.4g})")
    return float(np.interp(value, x, y))


def write_leakage(results, folder=TABLES):
    path = Path(folder) / "leakage.txt"
    lines = ["# generated by size/devices.py (ngspice DC, gates at 0, drain at full VDD); do not edit",
             "# Ioff/W in pA/um for one device and for two in series at the same W;",
             "# stack factor = Ioff(one) / Ioff(two in series)",
             f"{'corner':<9}{'VDD':>6}{'device':>8}{'L um':>7}{'Ioff/W':>12}{'stack/W':>12}{'factor':>9}"]
    for corner, leakage in results:
        for (kind, length), values in leakage.items():
            lines.append(f"{corner['name']:<9}{corner['vdd']:>6.2f}{kind:>8}{length:>7g}"
                         f"{values['single'] / WIDTH_UM * 1e12:>12.4g}"
                         f"{values['stack'] / WIDTH_UM * 1e12:>12.4g}"
                         f"{values['single'] / values['stack']:>9.2f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def read_leakage(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by size/devices.py"):
        raise ValueError(f"{path}: not a generated leakage table")
    body = [line for line in lines if not line.startswith("#")][1:]
    result = {}
    for line in body:
        fields = line.split()
        if len(fields) != 7:
            raise ValueError(f"{path}: garbled line {line}")
        result[(fields[0], fields[2], float(fields[3]))] = {
            "vdd": float(fields[1]), "ioff_pa_um": float(fields[4]),
            "stack_pa_um": float(fields[5]), "factor": float(fields[6])}
    if not result:
        raise ValueError(f"{path}: no rows")
    return result


def write_summary(names, folder=TABLES):
    path = Path(folder) / "summary.txt"
    lines = ["# generated by size/devices.py from the mos_CORNER.csv tables; do not edit",
             "# each design role at its own VDS, read at a drain current density ID/W (uA/um);",
             "# Cgs/W and Cgg/W in fF/um with overlap; gamma = Sid / (4 k T gm)",
             f"{'corner':<9}{'role':<12}{'L um':>6}{'VDS':>6}{'ID/W':>7}{'VGS':>7}{'gm/ID':>7}"
             f"{'fT GHz':>8}{'Cgs/W':>7}{'Cgg/W':>7}{'gm/gds':>8}{'gamma':>7}"]
    for name in names:
        tables = read_table(table_path(name, folder))
        for role, (kind, length, vds, densities) in ROLES.items():
            table = tables[(kind, length, vds)]
            for density in densities:
                values = [at(table, "id_ua_um", density, column)
                          for column in ("vgs_v", "gm_id", "ft_ghz", "cgs_ff_um", "cgg_ff_um",
                                         "gm_gds", "gamma")]
                lines.append(f"{name:<9}{role:<12}{length:>6g}{vds:>6g}{density:>7g}"
                             f"{values[0]:>7.3f}{values[1]:>7.2f}{values[2]:>8.1f}{values[3]:>7.3f}"
                             f"{values[4]:>7.3f}{values[5]:>8.1f}{values[6]:>7.2f}")

    # switch on-resistance, full gate drive and passing a mid-rail node
    limits = {corner["name"]: corner for corner in corners()}
    lines += ["",
              f"# switch Ron*W in kohm*um at VDS 0.05 V: gate at VDD, and at VDD - {SWITCH_NODE_V} V "
              f"(a switch passing a {SWITCH_NODE_V} V node, body effect not included)",
              f"{'corner':<9}{'role':<14}{'L um':>6}{'VDD':>6}{'Ron*W':>9}{'Ron*W mid':>11}"]
    for name in names:
        tables = read_table(table_path(name, folder))
        vdd = limits[name]["vdd"]
        for role, (kind, length, vds) in SWITCHES.items():
            table = tables[(kind, length, vds)]
            drive = [min(vdd, table["vgs_v"][-1]), vdd - SWITCH_NODE_V]
            resistance = [vds / (at(table, "vgs_v", gate, "id_ua_um") * 1e-6) / 1e3 for gate in drive]
            lines.append(f"{name:<9}{role:<14}{length:>6g}{vdd:>6.2f}{resistance[0]:>9.3g}"
                         f"{resistance[1]:>11.3g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="sg13_lv MOS sizing tables")
    parser.add_argument("--corner", action="append", help="corner name (default: all five)")
    parser.add_argument("--out", default=str(TABLES), help="table folder")
    parser.add_argument("--scratch", default=None, help="scratch folder for ngspice")
    args = parser.parse_args(argv)

    chosen = corners()
    if args.corner:
        names = {corner["name"] for corner in chosen}
        unknown = set(args.corner) - names
        if unknown:
            raise SystemExit(f"unknown corner: {', '.join(sorted(unknown))}")
        chosen = [corner for corner in chosen if corner["name"] in args.corner]
    Path(args.out).mkdir(parents=True, exist_ok=True)

    results = []
    for corner in chosen:
        scratch = Path(args.scratch) / corner["name"] if args.scratch else None
        rows, leakage = sweep(corner, scratch)
        print(f"wrote {write_table(corner, rows, args.out)}")
        results.append((corner, leakage))
    print(f"wrote {write_leakage(results, args.out)}")
    print(f"wrote {write_summary([corner['name'] for corner in chosen], args.out)}")


if __name__ == "__main__":
    main()
