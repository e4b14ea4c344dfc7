# -----------------------------------------------------------------------------
# nilda_core.py   gdstk script that draws the NILDA core
# -----------------------------------------------------------------------------
# Devices are the kit's KLayout PCells (layout/pcells.py, run through
# $PYTHON_EXE); this script places them and draws the wiring into
# build/gds/nilda_core.gds. North edge: coil ports S1, D1, D3 and the VDD pin
# on TopMetal2, over a TopMetal1 VSS bus that carries the VSS pin. West: RFIN.
# East: RFOUT. South: bias rows, bias MIMs and the pins of the bias.
#
# Wiring plan: every row of small devices has a channel below it; each gate,
# source and drain drops a Metal3 stub to its net's Metal2 track there. Metal4
# spines at the west end join a net's tracks in different channels. The core
# is signed off with its wiring resistance, so RF nets run on wide straps of
# stacked metal with via arrays, up to TopMetal1 and TopMetal2.

import datetime
import json
import os
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("nilda_bias", "nilda_stage1", "nilda_tank", "nilda_stage2", "nilda_pd",
          "nilda_gain")


# ---- what to draw: the macro's core, or the core of the drawn-coil variant -----
# `nilda_core.py` draws the macro's core from netlist/. `nilda_core.py --variant
# DIR` draws the same core with the blocks that DIR holds in their place (the
# drawn-coil variant's bias, tank and output stage, netlist/coils/) into
# build/gds/DIR's name/nilda_core.gds.
def block_files(argv):
    files = {block: os.path.join(ROOT, "netlist", block + ".sp") for block in BLOCKS}
    if not argv:
        return files, os.path.join(ROOT, "build", "gds")
    if len(argv) != 2 or argv[0] != "--variant":
        sys.exit("usage: nilda_core.py [--variant DIR]")
    folder = os.path.abspath(argv[1])
    if not os.path.isdir(folder):
        sys.exit(f"nilda_core.py: no variant folder {folder}")
    swapped = [block for block in BLOCKS if os.path.isfile(os.path.join(folder, block + ".sp"))]
    if not swapped:
        sys.exit(f"nilda_core.py: {folder} holds none of the blocks {', '.join(BLOCKS)}")
    for block in swapped:
        files[block] = os.path.join(folder, block + ".sp")
    return files, os.path.join(ROOT, "build", "gds", os.path.basename(folder))


BLOCK_FILES, GDS_DIR = block_files(sys.argv[1:] if __name__ == "__main__" else [])
OUT = os.path.join(GDS_DIR, "nilda_core.gds")
DEVICES = os.path.join(GDS_DIR, "nilda_core_devices.gds")


# ---- device sizes, read from netlist/ (w and l in um) ------------------------
def read_sizes():
    """Every device of the core's blocks by its instance name without the X:
    MOS as (nmos or pmos, w, l, ng), MIM and rppd as (w, l)."""
    mos, mim, res = {}, {}, {}
    for block in BLOCKS:
        for line in open(BLOCK_FILES[block]):
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            name = words[0][1:]
            params = dict(w.split("=") for w in words if "=" in w)
            model = next(w for w in words if "=" not in w and w in
                         ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"))
            size = [float(params[k].rstrip("u")) for k in ("w", "l")]
            table = {"cap_cmim": mim, "rppd": res}.get(model, mos)
            if name in mos or name in mim or name in res:
                sys.exit(f"nilda_core.py: {name} twice in netlist/")
            if table is mos:
                table[name] = (model[-4:], size[0], size[1], int(params["ng"]))
            else:
                table[name] = tuple(size)
    return mos, mim, res


MOS, MIM, RES = read_sizes()
# the PMOS copies are drawn as two-finger units, interleaved
UNIT_NG = 2
assert MOS["MPd"] == MOS["MPb"], "MPd and MPb are one size"
assert MOS["MPa"][1:] == (2 * MOS["MPd"][1], MOS["MPd"][2], 2 * MOS["MPd"][3]), \
    "MPa is two MPd"

# ---- layers -----------------------------------------------------------------
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIA = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
# via size, space, enclosure below, enclosure above
VIA_RULE = [(0.19, 0.29, 0.05, 0.05)] * 4 + [(0.42, 0.42, 0.1, 0.42),
                                            (0.9, 1.06, 0.5, 0.5)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
LABEL_TYPE = 25

top = gdstk.Cell("nilda_core")


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    """One rectangle on a metal index or a (layer, datatype) pair."""
    ld = METAL[layer] if isinstance(layer, int) else layer
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ld[0], datatype=ld[1]))


def via_array(k, x0, y0, x1, y1):
    """Vias between metal k and k+1 filling a box, enclosures kept."""
    size, space, enc_lo, enc_hi = VIA_RULE[k]
    enc = max(enc_lo, enc_hi)
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    nx = max(1, int((x1 - x0 - 2 * enc + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * enc + space) / (size + space) + 1e-6))
    sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            vx, vy = sx + i * (size + space), sy + j * (size + space)
            rect(VIA[k], vx, vy, vx + size, vy + size)


def stack(lo, hi, x0, y0, x1, y1):
    """Metal lo to metal hi over one box, with every via between."""
    for k in range(lo, hi + 1):
        rect(k, x0, y0, x1, y1)
    for k in range(lo, hi):
        via_array(k, x0, y0, x1, y1)


def pad(lo, hi, x, y, half=0.195, tall=None):
    """Via stack on a square (or tall) pad, large enough for Mn.d."""
    tall = half if tall is None else tall
    stack(lo, hi, x - half, y - tall, x + half, y + tall)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[layer][0],
                        texttype=LABEL_TYPE))


# ---- device cells -----------------------------------------------------------
def um(v):
    return f"{v:g}u"


def make_devices():
    spec = []
    for name, (kind, w, l, ng) in MOS.items():
        if name in ("MPd", "MPa", "MPb"):
            continue
        spec.append([name, kind, {"w": um(w), "l": um(l), "ng": str(ng)}])
    kind, w, l, ng = MOS["MPd"]
    spec.append(["MPunit", kind, {"w": um(w * UNIT_NG / ng), "l": um(l),
                                  "ng": str(UNIT_NG)}])
    spec.append(["MPdum", kind, {"w": um(w * UNIT_NG / ng), "l": um(l),
                                 "ng": str(UNIT_NG)}])
    for rep, stage in (("M1r", "M1"), ("M2r", "M2"), ("M3r", "M3")):
        _, w, l, ng = MOS[stage]
        spec.append([rep + "dum", "nmos", {"w": um(w / ng), "l": um(l), "ng": "1"}])
    for name, (w, l) in MIM.items():
        spec.append([name, "cmim", {"w": um(w), "l": um(l)}])
    for name, (w, l) in RES.items():
        spec.append([name, "rppd", {"w": um(w), "l": um(l)}])
    spec.append(["ptap", "ptap1", {"w": "1u", "l": "1u"}])
    spec.append(["ntap", "ntap1", {"w": "1u", "l": "1u"}])
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    with open(DEVICES + ".json", "w") as f:
        json.dump(spec, f)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("nilda_core.py: PYTHON_EXE (KLayout's Python) is not set")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("nilda_core.py: PDK_ROOT (the folder that holds ihp-sg13g2) is not set")
    # The kit's PCell library writes and deletes fixed file names in the
    # temporary folder as it loads, so two builds at once break each other
    # unless each has a folder of its own.
    with tempfile.TemporaryDirectory() as scratch:
        subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"),
                        DEVICES + ".json", DEVICES], check=True,
                       env=dict(os.environ, TMPDIR=scratch))
    return {c.name: c for c in gdstk.read_gds(DEVICES).cells}


CELLS = {}    # device cells by name, made by make_devices() when the script runs


def boxes(cell, layer):
    found = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons
             if (p.layer, p.datatype) == layer}
    return sorted(found)


class Mos:
    """A placed MOS cell: its strips (S D S ...), gates and active box."""

    def __init__(self, cell, x, y):
        c = CELLS[cell]
        self.x, self.y = x, y
        act = [b for b in boxes(c, ACTIV)]
        big = max(act, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.h = big[1][1] - big[0][1]
        self.x1 = x + big[1][0]
        self.strips = [(x + b[0][0], x + b[1][0]) for b in boxes(c, METAL[M1])]
        self.gates = [(x + b[0][0], x + b[1][0]) for b in boxes(c, GATPOLY)]
        top.add(gdstk.Reference(c, (x, y)))

    def xc(self, i):
        a, b = self.strips[i]
        return (a + b) / 2

    def gate_bar(self, side, x_from=None, x_to=None):
        """Poly bar, contacts and Metal1 bar across the gates; returns M1 y."""
        g0, g1 = self.gates[0][0], self.gates[-1][1]
        e = max(0.0, (0.3 - (g1 - g0)) / 2, 0.15 - (self.gates[0][1] - g0) / 2)
        if side == "top":
            py0, py1, cy = self.y + self.h + 0.15, self.y + self.h + 0.52, self.y + self.h + 0.35
        else:
            py0, py1, cy = self.y - 0.52, self.y - 0.15, self.y - 0.35
        rect(GATPOLY, g0 - e, py0, g1 + e, py1)
        xs = []
        for a, b in self.gates:
            n = max(1, int((b - a - 0.14 + 0.2) / 0.36))
            s = (a + b - n * 0.16 - (n - 1) * 0.2) / 2
            for i in range(n):
                xs.append(s + i * 0.36)
                rect(CONT, xs[-1], cy - 0.08, xs[-1] + 0.16, cy + 0.08)
        lo = min(xs) - 0.05 if x_from is None else min(x_from, min(xs) - 0.05)
        hi = max(xs) + 0.21 if x_to is None else max(x_to, max(xs) + 0.21)
        rect(M1, lo, cy - 0.13, hi, cy + 0.13)
        return cy

    def drain_bar(self, idx, y0, y1, x_from=None, x_to=None):
        """Via1 on strips idx and a Metal2 bar over them, from y0 to y1."""
        for i in idx:
            c = self.xc(i)
            rect(M1, c - 0.13, y0, c + 0.13, y1)
            via_array(M1, c - 0.13, y0, c + 0.13, y1)
        lo = self.xc(idx[0]) - 0.155 if x_from is None else x_from
        hi = self.xc(idx[-1]) + 0.155 if x_to is None else x_to
        rect(M2, lo, y0, hi, y1)

    def extend(self, idx, y_to):
        """Metal1 strips idx drawn on to y_to."""
        for i in idx:
            a, b = self.strips[i]
            rect(M1, a, self.y if y_to < self.y else self.y + self.h, b, y_to)


# ---- ties -----------------------------------------------------------------
def tile_taps(kind, x0, y0, x1, y1, pitch, via=False):
    """1 um ties (ptap to the substrate, ntap to a well) every pitch along the
    longer side of the box; with via, a Via1 array on each for a Metal2 rail
    over them. Returns the far edge of the last tie."""
    along_x = x1 - x0 >= y1 - y0
    a, end = (x0, x1) if along_x else (y0, y1)
    while a + 1.0 <= end:
        x, y = (a, y0) if along_x else (x0, a)
        top.add(gdstk.Reference(CELLS[kind], (x, y)))
        if via:
            via_array(M1, x + 0.08, y + 0.2, x + 0.92, y + 0.8)
        a += pitch
    return a - pitch + 1.0


# ---- channels, stubs and spines --------------------------------------------
PITCH = 0.8


class Channel:
    """Metal2 tracks under a row: the rail on a tap strip, then one a net."""

    def __init__(self, name, y0, nets, rail):
        self.name, self.rail, self.y0 = name, rail, y0
        self.y = {}
        y = y0 + 0.65
        for net in reversed(nets):
            self.y[net] = y
            y += PITCH
        self.tap_y = y + 0.35                  # tap strip centre
        self.y[rail] = self.tap_y
        self.top = self.tap_y + 1.0            # above the tap's pSD
        self.span = {net: [1e9, -1e9] for net in self.y}
        self.stubs = []

    def drop(self, net, x, y_from):
        y = self.y[net]
        w = 0.3 if net == self.rail else 0.15
        rect(M3, x - 0.1, y - w, x + 0.1, y_from)
        via_array(M2, x - 0.1, y - 0.15, x + 0.1, y + 0.15)
        s = self.span[net]
        s[0], s[1] = min(s[0], x), max(s[1], x)
        self.stubs.append(x)

    def finish(self, x0, x1, rail_x0, rail_x1):
        """Taps every 4 um from x0 to x1, the rail over them, the tracks."""
        tile_taps("ptap" if self.rail == "VSS" else "ntap",
                  x0, self.tap_y - 0.5, x1, self.tap_y + 0.5, 4.0, via=True)
        for net, y in self.y.items():
            lo, hi = self.span[net]
            if net == self.rail:
                rect(M2, rail_x0, y - 0.3, max(rail_x1, hi + 0.155), y + 0.3)
            elif lo <= hi:
                rect(M2, lo - 0.155, y - 0.15, hi + 0.155, y + 0.15)


def spine(net, x, channels, y_lo=None, y_hi=None):
    """Metal4 line at x joining the net's tracks in channels."""
    ys = [] if y_lo is None else [y_lo]
    ys += [] if y_hi is None else [y_hi]
    for ch in channels:
        y = ch.y[net]
        pad(M2, M4, x, y)
        s = ch.span[net]
        s[0], s[1] = min(s[0], x), max(s[1], x)
        ys.append(y)
    rect(M4, x - 0.15, min(ys) - 0.155, x + 0.15, max(ys) + 0.155)


# ---- devices in rows ---------------------------------------------------------
def row_mos(cell, x, y, g, s, d, ch):
    """A MOS whose gate bar is on top, sources joined below, drains on
    Metal2 across the middle; three stubs drop to the channel ch."""
    m = Mos(cell, x, y)
    cy = m.gate_bar("top", x_from=x - 0.655)
    pad(M1, M3, x - 0.5, cy)
    ch.drop(g, x - 0.5, cy)
    src = list(range(0, len(m.strips), 2))
    m.extend(src, y - 0.3)
    rect(M1, x - 1.255, y - 0.75, m.strips[src[-1]][1], y - 0.3)
    pad(M1, M3, x - 1.1, y - 0.525)
    ch.drop(s, x - 1.1, y - 0.525)
    yd0, yd1 = y + 0.1, y + m.h - 0.1
    m.drain_bar(list(range(1, len(m.strips), 2)), yd0, yd1, x_to=m.x1 + 0.655)
    pad(M2, M3, m.x1 + 0.5, (yd0 + yd1) / 2)
    ch.drop(d, m.x1 + 0.5, (yd0 + yd1) / 2)
    return m


def row_res(name, x, y, a, b, ch):
    """A vertical rppd: end a below, end b above, both dropped to ch."""
    w, l = RES[name]
    top.add(gdstk.Reference(CELLS[name], (x, y)))
    pad(M1, M3, x + w / 2, y - 0.28)
    ch.drop(a, x + w / 2, y - 0.28)
    rect(M1, x + 0.02, y + l + 0.125, x + w + 0.755, y + l + 0.435)
    pad(M1, M3, x + w + 0.6, y + l + 0.28)
    ch.drop(b, x + w + 0.6, y + l + 0.28)
    return x + w + 0.755


GAP = 2.6          # active edge to the next device's origin, stubs between


def well_tie(m, net, ch):
    """An ntap above a PMOS that stands among NMOS, its well joined to the
    device's, dropped to the net's track at the device's middle."""
    x, y = (m.x + m.x1) / 2 - 0.5, m.y + m.h + 0.9
    tile_taps("ntap", x, y, x + 1.0, y + 1.0, 4.0)
    rect(NWELL, m.x - 0.31, m.y + m.h, m.x1 + 0.31, y + 1.24)
    pad(M1, M3, x + 0.5, y + 0.5)
    ch.drop(net, x + 0.5, y + 0.5)
    return y + 1.3


def place_row(items, x, y, ch):
    """items: (cell, g, s, d) for MOS, (cell, g, s, d, well) for a PMOS
    with its own well tie, or (name, a, b) for rppd."""
    top_y = y
    for it in items:
        if it[0] in RES:
            right = row_res(it[0], x, y, it[1], it[2], ch)
            top_y = max(top_y, y + RES[it[0]][1] + 0.5)
            x = right + GAP - 0.6
        else:
            m = row_mos(it[0], x, y, *it[1:4], ch)
            top_y = max(top_y, y + m.h + 0.55)
            if len(it) == 5:
                top_y = max(top_y, well_tie(m, it[4], ch))
            x = m.x1 + GAP
    return x, top_y


# ---- floorplan ---------------------------------------------------------------
X0 = 26.0                      # rows start east of the spine zone
# foot of the RF band (Cin, stage 1 and all north of it). Fixed, not drawn on
# from the rows below, so that the north edge with the coil ports stays where
# the drawn coils' routes (netlist/coils/routes.sp) meet it when a channel
# gains a track; the gate rows sit on the RF channel and rise with it
Y_BAND = 121.2
SPINE_X = 5.0                  # first spine
RING = 3.0                     # VSS ring and its clearance


def copies_order():
    """Interleaved PMOS copies, DABA ... ABAD: every other unit is MPa,
    mirrored about the centre; the dummies are added at the ends."""
    half = []
    for _ in range(MOS["MPd"][3] // UNIT_NG // 2):
        half += ["MPd", "MPa", "MPb", "MPa"]
    return half + half[::-1]


DRAIN_OF = {"MPd": "PB", "MPa": "X1", "MPb": "X3"}

# rows of small devices, west to east, each over its channel of tracks
NMOS_BIAS_ROW = [("MNr", "IREFIN", "VSS", "IREFIN"), ("MNc", "IREFIN", "VSS", "PB"),
                 ("MS1", "IREFIN", "VSS", "VG1"), ("MF1", "FG1", "VG1", "VF"),
                 ("Mdv1", "ENB", "VSS", "VG1"), ("Mpx1", "ENB", "VSS", "X1"),
                 ("Mpx3", "ENB", "VSS", "X3"), ("Mdv3", "ENB", "VSS", "VG3"),
                 ("MF3", "FG3", "VG3", "VF"), ("MS3", "IREFIN", "VSS", "VG3")]
PMOS_ROW = ([("Mub", "ENH", "VDD", "PB"), ("MPdum", "VDD", "VDD", "VDD")]
            + [("MPunit", "PB", "VDD", DRAIN_OF[c]) for c in copies_order()]
            + [("MPdum", "VDD", "VDD", "VDD"),
               ("MFh", "ENB", "VDD", "VF"), ("Mh", "ENB", "VDD", "VCAS"),
               ("Mpi", "PRE", "VDD", "PREB"), ("Mi1p", "EN", "VDD", "ENB"),
               ("Mi2p", "ENB", "VDD", "ENH"), ("Mcp", "ENB", "IREFIN", "IREF"),
               ("Ml1p", "LOWGAIN", "VDD", "LGN"), ("Ml2p", "LGN", "VDD", "LGH"),
               ("Ml3p", "LGH", "VDD", "LGB")])
SWITCH_ROW = [("Mni", "PRE", "VSS", "PREB"), ("Mi1n", "EN", "VSS", "ENB"),
              ("Mi2n", "ENB", "VSS", "ENH"), ("Mcn", "ENH", "IREFIN", "IREF"),
              ("Mdc", "ENB", "VSS", "VCAS"), ("Mdr", "ENB", "VSS", "IREFIN"),
              ("Ml1n", "LOWGAIN", "VSS", "LGN"), ("Ml2n", "LGN", "VSS", "LGH"),
              ("Ml3n", "LGH", "VSS", "LGB")]
# under each stage, so that G1 and G3 stay short: the power-down pull-down,
# the precharge switch with Rp between it and the gate, and Rb
GATE1_ROW = [("Mdg1", "ENB", "VSS", "G1"), ("Ms1n", "PRE", "P1", "VG1"),
             ("Ms1p", "PREB", "P1", "VG1", "VDD"), ("Rp1", "G1", "P1"),
             ("Rb1", "VG1", "G1")]
GATE3_ROW = [("Mdg3", "ENB", "VSS", "G3"), ("Ms3n", "PRE", "P3", "VG3"),
             ("Ms3p", "PREB", "P3", "VG3", "VDD"), ("Rp3", "G3", "P3"),
             ("Rb3", "VG3", "G3")]
NMOS_BIAS_TRACKS = ["IREFIN", "PB", "VG1", "FG1", "VF", "ENB", "X1", "X3", "VG3",
                    "FG3"]
PMOS_TRACKS = ["PB", "X1", "X3", "ENH", "ENB", "VF", "VCAS", "PREB", "PRE", "EN",
               "IREFIN", "IREF", "LOWGAIN", "LGN", "LGH", "LGB"]
SWITCH_TRACKS = ["PRE", "PREB", "EN", "ENB", "ENH", "IREFIN", "IREF", "VCAS",
                 "LOWGAIN", "LGN", "LGH", "LGB"]
RF_TRACKS = ["G1", "G3", "P1", "P3", "VG1", "VG3", "PRE", "PREB", "ENB", "VDD",
             "X1", "VCAS", "X3", "LGB", "LGH"]
BIAS_MIMS = [("Cx1", "X1"), ("Cb1", "VG1"), ("Cx3", "X3"), ("Cb3", "VG3")]

# kit figures for the gate-resistance table (typical ITF, sg13g2_typ.itf)
POLY_OHM_SQ = 7.0              # GatPoly, silicided
CONT_OHM = 15.0                # one Cont on GatPoly
METAL_OHM_SQ = {M1: 0.110, M2: 0.088, M3: 0.088, M4: 0.088, M5: 0.088,
                TM1: 0.018, TM2: 0.011}
GATE_OHM_MAX = 2.0             # drawn gate resistance of M1 and M3
GATE_TABLE = []


def gate_resistance(name, ends, bar_ohm, bar_fed):
    """Drawn gate resistance of a multi-finger MOS: each finger's poly
    (distributed: R/3 fed from one end, R/12 from both) and its one contact
    an end, all fingers in parallel, plus its metal bar: R/3 fed from one end,
    R/12 from both, none where a strap over its whole length feeds it."""
    _, w, l, ng = MOS[name]
    finger = POLY_OHM_SQ * (w / ng) / l
    per_finger = (finger / 3 + CONT_OHM) if ends == 1 else (finger / 12 + CONT_OHM / 2)
    bar = {"one end": bar_ohm / 3, "both ends": bar_ohm / 12, "whole length": 0.0}[bar_fed]
    total = per_finger / ng + bar
    GATE_TABLE.append((name, ends, per_finger / ng, bar, bar_fed, total))
    assert total <= GATE_OHM_MAX, f"{name}: drawn gate resistance {total:.2f} ohm"


def parallel_sheet(*layers):
    return 1.0 / sum(1.0 / METAL_OHM_SQ[k] for k in layers)


def mim(name, x, y):
    """A cmim with its lower left MIM corner at (x, y); returns its box."""
    w, l = MIM[name]
    top.add(gdstk.Reference(CELLS[name], (x, y)))
    return x, y, x + w, y + l


def plate_riser(box, x, y_to):
    """Top plate to Metal4 at x beyond the north edge of the bottom plate;
    the Metal4 riser runs up to y_to."""
    x0, y0, x1, y1 = box
    yi = y1 + 1.8
    rect(TM1, x - 1.0, y1 - 2.0, x + 1.0, yi + 1.0)
    stack(M5, TM1, x - 0.62, yi - 0.62, x + 0.62, yi + 0.62)
    pad(M4, M5, x, yi, 0.3)
    rect(M4, x - 0.15, yi, x + 0.15, y_to)


def tap_bar(x0, x1, yc):
    """A row of substrate ties under a Metal1 bar centred on yc."""
    end = tile_taps("ptap", x0, yc - 0.5, x1, yc + 0.5, 2.5)
    rect(M1, x0, yc - 0.5, end, yc + 0.5)
    return end


def replica(stage, rep, x, y):
    """Replica with a dummy finger each side, 0.6 um apart; each dummy's
    gate, drain and source are joined above it. Returns (dummies, replica)."""
    dums, r = [], None
    for cell in (stage + "rdum", rep, stage + "rdum"):
        m = Mos(cell, x, y)
        x = m.x1 + 0.6
        if cell == rep:
            r = m
            continue
        cy = m.gate_bar("top")
        m.extend(range(len(m.strips)), cy)
        rect(M1, m.strips[0][0], cy - 0.13, m.strips[-1][1], cy + 0.13)
        dums.append((m, cy))
    return dums, r


def stage1(x_west, y_m1, rf):
    """M1 under M2, both gate bars of M1 strapped, X1 on Metal3 between
    them, the VCAS bypass Cvb on M2's gate strap, replicas and Rsr east."""
    m1 = Mos("M1", x_west, y_m1)
    x_east, x_mid = m1.x1, (x_west + m1.x1) / 2
    ns = len(m1.strips)
    even, odd = list(range(0, ns, 2)), list(range(1, ns, 2))
    y_split1 = y_m1 + 0.62 * m1.h              # S1 below, X1 above: S1 is the
                                               # more sensitive to resistance
    # -- G1: gates contacted at both ends. The low bar sits on a Metal1 to
    # TopMetal1 strap fed from Cin over its whole length; the high bar's
    # Metal1-Metal2 strap joins it at both ends of the device.
    strap_w, strap_e = x_west - 1.5, x_east + 1.5
    y_low = m1.gate_bar("bot", x_from=strap_w, x_to=strap_e)
    y_high = m1.gate_bar("top", x_from=strap_w, x_to=strap_e)
    y_strap = y_m1 - 3.4                       # foot of the low strap
    y_g1_top = y_m1 - 1.55                     # TopMetal1 stays 1.64 from S1's
    rect(M1, strap_w, y_strap, strap_e, y_low + 0.13)
    stack(M1, M5, strap_w, y_strap, strap_e, y_m1 - 0.55)
    stack(M5, TM1, strap_w, y_strap, strap_e, y_g1_top)
    y_high_top = y_high + 0.9
    for k in (M1, M2):
        rect(k, strap_w, y_high - 0.13, strap_e, y_high_top)
    via_array(M1, strap_w, y_high + 0.2, strap_e, y_high_top)
    for a, b in ((strap_w, x_west - 0.4), (x_east + 0.4, strap_e)):
        for k in (M1, M2):
            rect(k, a, y_strap, b, y_high_top)
        via_array(M1, a, y_m1 - 0.25, b, y_high - 0.45)   # clear of the bars' vias
    bar = (strap_e - strap_w) / (y_high_top - y_high + 0.13) * parallel_sheet(M1, M2)
    gate_resistance("M1", 2, bar, "both ends")
    # -- S1: sources on Metal2 over the lower part, stacked to TopMetal2
    m1.drain_bar(even, y_m1 + 0.15, y_split1 - 0.15)
    stack(M2, TM2, x_west + 0.2, y_m1 + 0.15, x_east - 0.2, y_split1 - 0.15)
    # -- substrate ties above M1's high strap, so that M1's body is tied on
    # both sides; joined on Metal1 and Metal2 to the low tie bar west of M1
    y_tap = y_high_top + 0.3
    x_tap_w = x_west - 3.0
    end = tile_taps("ptap", x_tap_w, y_tap, x_east + 1.5, y_tap + 1.0, 1.5)
    rect(M1, x_tap_w, y_tap, end, y_tap + 1.0)
    rect(M2, x_tap_w, y_tap + 0.05, end, y_tap + 0.95)
    via_array(M1, x_tap_w, y_tap + 0.05, end, y_tap + 0.95)
    # -- M2 above, its sources (X1) over its lower part, drains (D1) over
    # the upper part, tall enough for TopVia2
    m2 = Mos("M2", x_west, y_tap + 1.6)
    y_m2 = m2.y
    y_split2 = y_m2 + 1.45
    m2.drain_bar(even, y_m2 + 0.15, y_split2 - 0.15)
    m2.drain_bar(odd, y_split2 + 0.15, y_m2 + m2.h - 0.15)
    # -- X1: drains of M1 on Metal2 over its upper part, one Metal3 plate up
    # to M2's sources
    m1.drain_bar(odd, y_split1 + 0.15, y_m1 + m1.h - 0.15)
    rect(M3, x_west + 0.2, y_split1 + 0.15, x_east - 0.2, y_split2 - 0.15)
    via_array(M2, x_west + 0.5, y_split1 + 0.15, x_east - 0.5, y_m1 + m1.h - 0.15)
    via_array(M2, x_west + 0.5, y_m2 + 0.15, x_east - 0.5, y_split2 - 0.15)
    # -- D1 plate to TopMetal2 over M2, whose TopMetal2 runs north to the
    # edge over the whole width; the TopMetal1 bar east to the tank. S1's
    # TopMetal2 leaves west, clear of it
    d1_bar = (y_split2 + 0.15, y_m2 + m2.h - 0.15)
    stack(M2, TM2, x_west + 0.2, d1_bar[0], x_east - 0.2, d1_bar[1])
    d1_port = (x_west + 0.5, x_east - 0.5)
    s1_port = (x_west - 11.0, x_west - 2.0)
    rect(TM2, s1_port[0], y_m1 + 0.15, x_west + 1.0, y_split1 - 0.15)
    # -- VCAS: M2's gate bar on a Metal1 to Metal5 strap, Cvb's bottom plate
    # on it; a stub west drops to the track for the header and pull-down
    y_cas = m2.gate_bar("top", x_from=x_west - 2.75, x_to=x_east + 0.4)
    y_cas_top = y_cas + 1.4
    # Metal3 to Metal5 kept 0.6 um from D1's plate (wide-metal spacing)
    y_cas_m3 = y_cas + 0.35
    for k in (M1, M2):
        rect(k, x_west - 2.75, y_cas - 0.13, x_east + 0.4, y_cas_top)
    stack(M3, M5, x_west - 2.75, y_cas_m3, x_east + 0.4, y_cas_top)
    via_array(M1, x_west - 2.75, y_cas + 0.2, x_east + 0.4, y_cas_top)
    via_array(M2, x_west - 2.75, y_cas_m3, x_east + 0.4, y_cas_top)
    cvb = mim("Cvb", x_west, y_cas_top + 0.2)
    rf.drop("VCAS", x_west - 2.5, y_cas_top - 0.3)
    # -- G1 to its track, west of the VCAS stub
    stack(M3, TM1, x_west - 4.6, y_strap, x_west - 3.4, y_g1_top)
    rf.drop("G1", x_west - 4.0, y_strap + 0.9)
    # -- replicas: M1r under M2r, a dummy each side, clear of the G1 strap
    x_rep = strap_e + 1.1
    d1, r1 = replica("M1", "M1r", x_rep, y_m1)
    d2, r2 = replica("M2", "M2r", x_rep, y_m2)
    y_join = y_m1 + m1.h + 0.8                 # Y1: M1r drain to M2r source
    r1.extend([1], y_join + 0.3)
    r2.extend([0], y_join)
    rect(M1, r2.strips[0][0], y_join, r1.strips[1][1], y_join + 0.3)
    # M1r gate (VG1) out east under the dummy
    x_vg1 = d1[1][0].x1 + 1.0
    y_vg1 = r1.gate_bar("bot", x_to=x_vg1 + 0.155)
    pad(M1, M3, x_vg1, y_vg1)
    rf.drop("VG1", x_vg1, y_vg1)
    # Rsr beside M1r: Z1 on a short Metal2 strap over the dummy, its other
    # end on the tie bar below
    x_rs = x_vg1 + 1.2
    w_rs, l_rs = RES["Rsr"]
    y_rs = y_m1 + 0.8
    top.add(gdstk.Reference(CELLS["Rsr"], (x_rs, y_rs)))
    y_z1 = y_rs + l_rs + 0.13                   # Rsr's upper contact row
    r1.drain_bar([0], y_m1 + 0.15, y_m1 + m1.h - 0.15)
    rect(M2, r1.xc(0), y_z1 - 0.25, x_rs + w_rs, y_z1 + 0.55)
    via_array(M1, x_rs + 0.1, y_z1, x_rs + w_rs - 0.1, y_z1 + 0.3)
    # M2r drain (X1 of the bias) drops straight down
    x_x1 = r2.xc(1)
    r2.drain_bar([1], y_m2 + 0.6, y_m2 + 1.4)
    pad(M2, M3, x_x1, y_m2 + 1.0, 0.155, 0.3)
    rf.drop("X1", x_x1, y_m2 + 1.0)
    # M2r gate joins M2's gate strap on Metal2 over the dummy
    y_rg = r2.gate_bar("top")
    pad(M1, M2, r2.xc(0) + 0.255, y_rg, 0.3, 0.13)
    rect(M2, x_east - 0.7, y_rg - 0.13, r2.xc(0) + 0.555, y_rg + 0.13)
    # dummies of M1r: shorted in the gap, dropped to VSS
    for m, cy in d1:
        x = m.xc(1) if m.x > r1.x else m.xc(0)
        pad(M1, M3, x, cy)
        rf.drop("VSS", x, cy)
    # substrate ties below M1 and above the replicas, joined east of Rsr
    x_vss = x_rs + w_rs + 1.5
    y_tie_low = y_strap - 0.9
    y_tie_high = y_cas + 1.3
    for m, cy in d2:
        rect(M1, m.strips[0][0], cy, m.strips[-1][1], y_tie_high)
    tap_bar(x_west - 1.0, x_vss + 1.0, y_tie_low)
    tap_bar(x_rep - 0.4, x_vss + 1.0, y_tie_high)
    rect(M1, x_west - 1.0, y_tie_low - 0.5, x_vss + 0.4, y_tie_low + 0.5)
    rect(M1, x_rep - 0.4, y_tie_high - 0.5, x_vss + 0.4, y_tie_high + 0.5)
    rect(M1, x_rs + 0.02, y_tie_low, x_rs + w_rs - 0.02, y_rs - 0.13)
    rect(M1, x_vss - 0.4, y_tie_low, x_vss + 0.4, y_tie_high)
    # the low tie bar carries M1's and M2's bulk and Rsr's return: Metal1 to
    # Metal5 along M1 (clear of the replicas' stubs), to TopMetal2 east of the
    # stub, where a strap runs north to the VSS bus
    y_t0, y_t1 = y_tie_low - 1.6, y_tie_low + 0.5
    for k in (M1, M2):
        rect(k, x_tap_w, y_t0, x_vss + 1.0, y_t1)
        rect(k, x_tap_w, y_t0, x_tap_w + 1.0, y_tap + 1.0)
    via_array(M1, x_tap_w, y_t0, x_vss + 1.0, y_t1)
    via_array(M1, x_tap_w, y_t1 + 0.3, x_tap_w + 1.0, y_tap - 0.3)
    stack(M2, M5, x_west - 0.6, y_t0, x_rep - 0.5, y_t1)
    vss_strap = (x_vg1 + 0.6, y_t0, x_vss + 1.0)
    stack(M2, TM2, x_vg1 + 0.6, y_t0, x_vss + 1.0, y_t1)
    return dict(vss_strap=vss_strap, y_strap=y_strap, y_g1_top=y_g1_top, s1=s1_port,
                x_d1=x_east - 1.0,
                d1=d1_port, d1_bar=d1_bar, y_m2=y_m2, cvb=cvb, x_east=x_vss + 1.0)


def gs_shunt(cin, x_m1, y_m1, rf):
    """The gain step's shunt across M1's gate and source, G1 - Cg - GA - Rg -
    GB - Mg - S1, in the free ground between Cin and G1's stub, under the
    TopMetal1 strap from Cin to M1: Cg's top plate reaches up into that strap
    (G1); Rg under Cg, its upper end on a Metal1 to Metal5 strap onto Cg's
    bottom plate; Mg under Rg, its drains on Metal2 up to Rg's lower end, its
    sources on a Metal1 bar below it, from which a Metal4 strap runs east and
    north to S1's Metal5 strap under Cex. LGH drops from Mg's gate bar."""
    w_cg, l_cg = MIM["Cg"]
    w_rg, l_rg = RES["Rg"]
    x_w = cin[2] + 2.0                     # Cin's Metal5 (RFIN) 1.4 um off
    x_e = x_m1 - 5.2                       # G1's stub stack at x_m1 - 4.6
    assert x_e - x_w >= w_cg + 1.2, "Cg's room between Cin and G1's stub"
    y_strap = y_m1 - 8.0                   # foot of the TopMetal1 strap to M1
    # Cg: top plate up into the strap
    cg = mim("Cg", x_w + 0.6, y_strap - 1.0 - l_cg)
    # wider than the plate and reaching west to Cin's top plate, so that the
    # joined TopMetal1 holds no notch (TM1.b)
    rect(TM1, cin[2] - 1.0, cg[3] - 2.0, cg[2] + 1.0, y_strap + 1.0)
    # Rg: its upper end (GA) on a strap to Cg's bottom plate
    x_rg = x_w + 0.6
    y_rg = cg[1] - 0.6 - 3.0 - l_rg - 0.435
    top.add(gdstk.Reference(CELLS["Rg"], (x_rg, y_rg)))
    stack(M1, M5, x_rg + 0.02, y_rg + l_rg + 0.125, x_rg + w_rg - 0.02, cg[1] - 0.6)
    rect(M5, x_rg + 0.02, y_rg + l_rg + 0.125, x_rg + w_rg - 0.02, cg[1])
    # Mg under Rg: gate bar below, drains (GB) on Metal2 over the device and
    # up to Rg's lower end, sources on a Metal1 bar above the gate bar
    _, w_mg, _, ng_mg = MOS["Mg"]
    h_mg = w_mg / ng_mg
    y_mg = y_rg - 0.435 - 2.0 - h_mg
    x_mg = x_rg + 1.5
    m = Mos("Mg", x_mg, y_mg)
    ns = len(m.strips)
    drains, sources = list(range(1, ns, 2)), list(range(0, ns, 2))
    m.drain_bar(drains, y_mg + 0.1, y_mg + m.h - 0.1)
    rect(M2, m.xc(drains[0]) - 0.155, y_mg + 0.1, m.xc(drains[-1]) + 0.155, y_rg - 0.125)
    rect(M1, x_rg + 0.02, y_rg - 0.435, x_rg + w_rg - 0.02, y_rg - 0.125)
    via_array(M1, x_rg + 0.5, y_rg - 0.435, x_rg + w_rg - 0.5, y_rg - 0.125)
    rect(M2, x_rg + 0.02, y_rg - 0.75, x_rg + w_rg - 0.02, y_rg + 0.1)
    cy = m.gate_bar("bot", x_from=x_mg - 0.655)
    pad(M1, M3, x_mg - 0.5, cy)
    rf.drop("LGH", x_mg - 0.5, cy)
    # sources: strips on down past the gate bar is not possible, so up: the
    # even strips rise to a Metal1 bar between the device and Rg, under the
    # drains' Metal2, and the bar leaves east on Metal1 to Metal4
    y_sb = y_mg + m.h + 0.3
    m.extend(sources, y_sb + 0.45)
    rect(M1, m.strips[0][0], y_sb, x_e, y_sb + 0.45)
    x_s = m.x1 + 1.2
    stack(M1, M4, x_s, y_sb - 0.6, x_e, y_sb + 0.45)
    # Metal4 north to S1's Metal5 strap under Cex (y_m1 + 0.8 to + 2.6)
    rect(M4, x_e - 1.8, y_sb - 0.6, x_e, y_m1 + 2.4)
    via_array(M4, x_e - 1.8, y_m1 + 1.0, x_e, y_m1 + 2.4)
    rect(M5, x_e - 1.8, y_m1 + 0.8, x_m1 + 2.0, y_m1 + 2.6)
    # substrate ties west of Mg, dropped to VSS
    tile_taps("ptap", x_mg - 2.6, y_mg, x_mg - 1.6, y_mg + m.h, 2.0)
    rect(M1, x_mg - 2.6, y_mg, x_mg - 1.6, y_mg + m.h)
    pad(M1, M3, x_mg - 2.1, y_mg + 0.5)
    rf.drop("VSS", x_mg - 2.1, y_mg + 0.5)
    # Mkg, GB's keeper, under Mg: gate bar below on a drop to LGB, source on
    # Metal1 to the ties, drain on Metal1 up and Metal2 west onto GB's plate
    y_k = y_mg - 4.0
    x_k = x_mg + 1.0
    k = Mos("Mkg", x_k, y_k)
    ky = k.gate_bar("bot", x_from=x_k - 0.655)
    # the long gate's poly joined to its bar over the whole length
    rect(GATPOLY, k.gates[0][0], y_k - 0.52, k.gates[0][1], y_k)
    pad(M1, M3, x_k - 0.5, ky)
    rf.drop("LGB", x_k - 0.5, ky)
    a, b = k.strips[0]
    rect(M1, a, y_k, b, y_k + k.h + 0.6)
    rect(M1, x_mg - 2.6, y_k + k.h + 0.3, b, y_k + k.h + 0.6)
    rect(M1, x_mg - 2.6, y_k + k.h + 0.3, x_mg - 1.6, y_mg)
    c = k.xc(1)
    y_j = y_mg + 0.75
    rect(M1, c - 0.13, y_k, c + 0.13, y_j)
    pad(M1, M2, c, y_j)
    rect(M2, m.xc(drains[0]) - 0.155, y_j - 0.25, c + 0.195, y_j + 0.25)


def gain_step(cd, cc, x_g3, vdd_port, rf):
    """The gain step's shunt, D1 - Cq - Q - Mq - VDD, in the ground under Cd
    and Cc, between the VDD stub of Cd's tab and G3's stub (x_g3), from the
    top down: Cq, its top plate joined on TopMetal1 to Cc's top plate (D1)
    across its whole width; Q's strap, Metal1 to Metal5, under Cq's bottom
    plate and onto Mq's drains; Mq, each finger's strip carrying Metal1 to
    Metal5 with a via column along it, the drains up into Q's strap, the
    sources down into a VDD plate, which widens each side of Mq, is stacked to
    TopMetal2 there and runs on TopMetal2 onto the VDD port. LGB drops from
    Mq's gate bar to its RF track. Returns the VDD plate's foot, which must
    clear the RF channel."""
    w_cq, l_cq = MIM["Cq"]
    x_w = cd[0] + 5.0                      # east of the VDD stub of Cd's tab
    x_e = x_g3 - 1.1                       # 1 um from G3's Metal3 stub
    # Cq's plates may reach west over the VDD stub (Metal3), which its
    # Metal5 and TopMetal1 clear, where the drawn-coil variant's smaller Cd
    # leaves less room; its strap and Mq stay between the stubs
    assert x_e - x_w >= 12.0, "Mq's room between the stubs"
    y_tab = cd[1] - 4.5
    # Cq's Metal5 (0.6 um around the MIM) kept 1.5 um under Cd's tab and
    # Cc's bottom plate
    y_cq1 = min(y_tab, cc[1] - 0.6) - 2.1
    x_cq = snap(min((x_w + x_e - w_cq) / 2, x_e - 0.6 - w_cq))
    assert x_cq - 0.6 >= cd[0] - 1.0, "Cq clear of stage 1's straps"
    cq = mim("Cq", x_cq, y_cq1 - l_cq)
    # D1: Cq's top plate on TopMetal1 up to Cc's top plate, their common width
    rect(TM1, max(cq[0], cc[0]) + 0.5, cq[3] - 3.0, min(cq[2], cc[2]) - 0.5, cc[1] + 3.0)
    # Q's strap: Metal1 to Metal5 under Cq's bottom plate, its vias 0.6 um
    # outside the bottom plate's Metal5
    y_qtop = cq[1] - 0.6
    y_q = y_qtop - 3.0                     # foot of Q's strap
    stack(M1, M5, x_w, y_q, x_e, y_qtop - 0.6)
    rect(M5, max(x_w, cq[0] - 0.6), y_q, x_e, cq[1])
    # -- Mq under Q's strap: VDD plate, ties, gate bar, fingers
    _, w_mq, _, _ = MOS["Mq"]
    m_h = w_mq / MOS["Mq"][3]
    y_mq = y_q - 0.25 - m_h
    y_vdd = y_mq - 2.5
    x_mq = snap((x_w + x_e) / 2 - 4.0)
    m = Mos("Mq", x_mq, y_mq)
    assert abs(m.h - m_h) < 0.01, "Mq's finger width"
    cy = m.gate_bar("bot", x_from=x_mq - 0.655)
    pad(M1, M3, x_mq - 0.5, cy)
    rf.drop("LGB", x_mq - 0.5, cy)
    # two ties, 3 um apart
    x_t = tile_taps("ntap", x_mq + 0.7, y_mq - 1.9, m.x1 - 0.7, y_mq - 0.9, 4.0, via=True)
    assert x_t <= m.x1
    rect(NWELL, x_w - 0.3, y_mq - 2.3, m.x1 + 0.31, y_mq + m.h + 0.31)
    # Mkq, Q's keeper, west of Mq in its well, under the VDD plate's side:
    # source up to the plate's Metal2 (VDD), drain on Metal1 up to Q's strap,
    # gate bar below, on Metal1 west past the plate to a drop to VSS
    kq = Mos("Mkq", x_w + 1.2, y_mq + 3.0)
    assert kq.x1 < x_mq - 1.5, "Mkq beside Mq"
    gy = kq.gate_bar("bot", x_from=x_w - 1.0)
    rect(GATPOLY, kq.gates[0][0], kq.y - 0.52, kq.gates[0][1], kq.y)
    pad(M1, M3, x_w - 0.8, gy)
    rf.drop("VSS", x_w - 0.8, gy)
    a, b = kq.strips[0]
    rect(M1, a, kq.y, b, kq.y + kq.h + 0.6)
    pad(M1, M2, (a + b) / 2, kq.y + kq.h + 0.6)
    c = kq.xc(1)
    rect(M1, c - 0.13, kq.y, c + 0.13, y_q + 0.3)
    ns = len(m.strips)
    for i in range(ns):
        c = m.xc(i)
        drain = i % 2 == 1
        rect(M1, c - 0.13, y_mq, c + 0.13, y_q + 0.3 if drain else y_mq + m.h)
        y0, y1 = (y_mq + 0.2, y_q + 0.3) if drain else (y_vdd, y_mq + m.h - 0.1)
        for k in (M2, M3):
            rect(k, c - 0.13, y0, c + 0.13, y1)
        for k in (M1, M2):
            via_array(k, c - 0.13, y_mq + 0.2, c + 0.13, y_mq + m.h - 0.2)
        # the drains' strips reach Q's strap, the sources' the VDD plate,
        # on Metal2 and Metal3 only (a short rise: Q-VDD coupling kept low)
    # the VDD plate: under Mq on Metal2 to Metal5, and each side of it up to
    # 0.65 um under Q's strap, Metal2 to TopMetal2, its Metal2 and Metal3
    # clear of LGB's stub; the sides' vias kept 0.4 um off the strips' ones
    x_s0, x_s1 = m.xc(0) - 0.13, m.xc(ns - 1) + 0.13
    y_side = y_q - 0.65
    stack(M2, M5, x_s0, y_vdd, x_s1, y_mq - 0.1)
    for k in (M4, M5):
        rect(k, x_w, y_vdd, x_e, y_mq - 0.1)
    for x0, x1, xv0, xv1 in ((x_w, x_mq - 1.0, x_w, x_mq - 1.0),
                             (x_s1, x_e, x_s1 + 0.4, x_e)):
        for k in (M2, M3, M4, M5, TM1, TM2):
            rect(k, x0, y_vdd, x1, y_side)
        for k in (M2, M3, M4, M5):
            via_array(k, xv0, y_vdd, xv1, y_side)
    rect(TM1, x_w, y_vdd, x_e, y_side)
    rect(TM2, x_w, y_vdd, x_e, y_side)
    via_array(TM1, x_w, y_vdd, x_e, y_side)
    # TopMetal2 north onto the VDD port, over Cq's west part
    rect(TM2, vdd_port[0], y_vdd, vdd_port[1], y_tab + 1.0)
    return y_vdd


def stage2(x_west, y_m3, rf):
    """M3 with its replica east; its gate bar on a Metal1 to Metal5 strap fed
    from Cc; sources up to a tied VSS bar and a strap to the north bus."""
    m3 = Mos("M3", x_west, y_m3)
    x_east = m3.x1
    x_mid = (x_west + x_east) / 2
    ns = len(m3.strips)
    even, odd = list(range(0, ns, 2)), list(range(1, ns, 2))
    y_tie = y_m3 + m3.h + 1.1
    m3.extend(even, y_tie)
    y_gate = m3.gate_bar("bot", x_from=x_west - 3.5, x_to=x_east + 0.4)
    y_strap = y_m3 - 2.0
    rect(M1, x_west - 3.5, y_strap, x_east + 0.4, y_gate + 0.13)
    stack(M1, M5, x_west - 3.5, y_strap, x_east + 0.4, y_m3 - 0.55)
    rf.drop("G3", x_west - 2.5, y_strap + 0.7)
    gate_resistance("M3", 1, 0.0, "whole length")
    # D3 on Metal2 over the device, stacked to TopMetal2 on the east half
    m3.drain_bar(odd, y_m3 + 0.15, y_m3 + m3.h - 0.15)
    stack(M2, M3, x_mid + 1.0, y_m3 + 0.15, x_east - 0.8, y_m3 + m3.h - 0.15)
    stack(M3, TM2, x_mid + 1.0, y_m3 + 0.15, x_east - 0.8, y_m3 + 6.0)
    x_rep = x_east + 0.6
    dums, r = replica("M3", "M3r", x_rep, y_m3)
    for m, cy in dums:
        rect(M1, m.strips[0][0], cy, m.strips[-1][1], y_tie)
    r.extend([0, 2], y_tie)
    x_vg3 = dums[1][0].x1 + 1.0
    y_vg3 = r.gate_bar("bot", x_to=x_vg3 + 0.155)
    pad(M1, M3, x_vg3, y_vg3)
    rf.drop("VG3", x_vg3, y_vg3)
    x_x3 = r.xc(1)
    r.drain_bar([1], y_m3 + 0.2, y_m3 + 1.0)
    pad(M2, M3, x_x3, y_m3 + 0.6)
    rf.drop("X3", x_x3, y_m3 + 0.6)
    x_end = tap_bar(x_west - 1.0, x_vg3 + 1.0, y_tie)
    # the tie bar on Metal1 and Metal2 over the whole width, so the east
    # half's sources reach the strap on the west half
    rect(M1, x_west - 1.0, y_tie - 0.5, x_end, y_tie + 2.0)
    rect(M2, x_west - 1.0, y_tie - 0.4, x_end, y_tie + 2.0)
    via_array(M1, x_west - 1.0, y_tie - 0.4, x_end, y_tie + 2.0)
    return dict(y_gate_strap=(y_strap, y_m3 - 0.55), d3=(x_mid + 1.0, x_east - 0.8),
                vss=(x_west + 1.0, y_tie - 0.4, x_mid - 2.0), x_east=x_end)


def build():
    # -- bias rows: NMOS, then PMOS copies and switches, then NMOS switches
    bias = Channel("bias", RING + 1.0, NMOS_BIAS_TRACKS, "VSS")
    x_bias, y = place_row(NMOS_BIAS_ROW, X0, bias.top + 0.8, bias)
    pmos = Channel("pmos", y, PMOS_TRACKS, "VDD")
    x_pmos, y = place_row(PMOS_ROW, X0, pmos.top + 0.8, pmos)
    rect(NWELL, X0 - 2.0, pmos.tap_y - 1.0, x_pmos, y)
    switch = Channel("switch", y + 0.5, SWITCH_TRACKS, "VSS")
    x_switch, y = place_row(SWITCH_ROW, X0, switch.top + 0.8, switch)
    rf = Channel("rf", y, RF_TRACKS, "VSS")
    # -- gate feeds of stage 1, then the RF band above them
    x_m1 = 78.0
    _, y_rows = place_row(GATE1_ROW, x_m1 + 2.0, rf.top + 0.8, rf)
    y_band = Y_BAND
    assert rf.top + 1.0 <= y_band + 4.0, "the RF channel stays under the band"
    # Cin's north-east corner fixed, so the G1 strap to M1 keeps its length
    # whatever Cin's size; RFIN runs on Metal5 from the west edge to it
    cin = mim("Cin", 57.6 - MIM["Cin"][0], y_band + 53.6 - MIM["Cin"][1])
    y_m1 = y_band + 39.0
    s1 = stage1(x_m1, y_m1, rf)
    assert s1["y_strap"] - 1.5 > y_rows + 2.0, "stage 1 clears the gate row"
    # Cin: bottom plate RFIN to the west edge, top plate G1 on TopMetal1 to
    # M1's gate strap, tall where it is free
    rect(M5, 0.5, cin[1] + 10.0, cin[0], cin[1] + 20.0)
    rect(TM1, cin[2] - 1.0, y_m1 - 8.0, x_m1 - 3.0, s1["y_g1_top"])
    rect(TM1, cin[2] - 1.0, s1["y_strap"], x_m1, s1["y_g1_top"])
    # Cex beside M1: top plate G1, bottom plate S1
    cex = mim("Cex", x_m1 - 14.0, y_m1 + 1.2)
    # over the whole top plate, which at 2.2 um is narrower than TM1.a allows
    rect(TM1, cex[0] - 0.01, s1["y_strap"], cex[2] + 0.01, cex[3] + 0.6)
    rect(M5, cex[2], y_m1 + 0.8, x_m1 + 2.0, y_m1 + 2.6)
    # -- the gain step's gate-source shunt under the G1 strap, west of G1's stub
    gs_shunt(cin, x_m1, y_m1, rf)
    # -- the tank: Cd and Cc hang from the D1 bar, Rd beside Cd
    d1_low, d1_high = s1["d1_bar"]
    cd = mim("Cd", s1["x_east"] + 4.0, d1_high - 0.5 - MIM["Cd"][1])
    cc = mim("Cc", cd[2] + 9.0, d1_high - 0.5 - MIM["Cc"][1])
    rect(TM1, s1["x_d1"], d1_low, cc[0] + 3.0, d1_high)
    # east of the replicas the D1 bar widens down to y_m1 - 1 (TopMetal1
    # kept 1.64 um from the VSS strap's foot)
    rect(TM1, s1["x_east"] - 3.0, y_m1 - 1.0, cc[0] + 3.0, d1_high)
    x_rd = cd[2] + 3.0
    w_rd, l_rd = RES["Rd"]
    y_rd = d1_high - 12.0
    top.add(gdstk.Reference(CELLS["Rd"], (x_rd, y_rd)))
    stack(M1, TM1, x_rd - 0.4, y_rd + l_rd + 0.13, x_rd + w_rd + 0.4, d1_high - 0.5)
    stack(M1, M5, x_rd - 0.2, y_rd - 1.5, x_rd + w_rd + 0.2, y_rd - 0.13)
    rect(M5, cd[2], y_rd - 2.0, x_rd + w_rd + 0.2, y_rd - 0.13)
    # Cd's bottom plate is VDD: a Metal5 tab below it, up to TopMetal2 there
    # and on to the VDD pin on the north edge; a stub to the VDD track
    y_tab = cd[1] - 4.5
    rect(M5, cd[0], y_tab, cd[2], cd[1])
    stack(M5, TM2, cd[0] + 0.5, y_tab, cd[2] - 0.5, cd[1] - 2.0)
    stack(M3, M5, cd[0] + 2.0, y_tab, cd[0] + 4.0, y_tab + 1.5)
    rf.drop("VDD", cd[0] + 3.0, y_tab + 0.75)
    vdd_port = (cd[0] + 3.0, cd[2] - 3.0)
    # -- stage 2's gate row under M3, east of G3's stub; the gain step under
    # the tank, west of it
    x_m3 = cc[2] + 6.0
    place_row(GATE3_ROW, x_m3, rf.top + 0.8, rf)
    y_vdd = gain_step(cd, cc, x_m3 - 2.5, vdd_port, rf)
    assert y_vdd >= rf.top + 0.85, f"the gain step's VDD plate clears the RF channel ({y_vdd:.2f} against {rf.top + 0.85:.2f})"
    # -- stage 2: G3 from Cc's bottom plate along M3's gate strap
    y_m3 = y_m1 + 7.0
    s2 = stage2(x_m3, y_m3, rf)
    rect(M5, cc[2], s2["y_gate_strap"][0], x_m3, s2["y_gate_strap"][1])
    # D3 on TopMetal1 east to Co; Co's bottom plate is RFOUT
    co = mim("Co", s2["x_east"] + 6.0, y_m3 + 4.2 - MIM["Co"][1])
    rect(TM1, s2["d3"][0], y_m3 + 0.2, co[0] + 2.0, y_m3 + 5.0)
    W = co[2] + 10.0
    rect(M5, co[2], co[1] + 8.0, W - 0.5, co[1] + 16.0)
    x_ro = co[2] + 4.0
    w_ro, l_ro = RES["Ro"]
    top.add(gdstk.Reference(CELLS["Ro"], (x_ro, co[1] - 2.0)))
    stack(M1, M5, x_ro - 0.2, co[1] - 2.0 + l_ro + 0.13, x_ro + w_ro + 0.2, co[1] + 9.0)
    stack(M1, M3, x_ro - 0.2, co[1] - 4.0, x_ro + w_ro + 0.2, co[1] - 2.13)
    rf.drop("VSS", x_ro + w_ro / 2, co[1] - 3.0)
    # -- the north edge: a TopMetal1 VSS bus over the ring from Cvb to M3's
    # source strap, which carries the VSS pin; the coil ports and the VDD pin
    # on TopMetal2 above it
    cvb = s1["cvb"]
    y_bus = cvb[3] + 2.5
    H = y_bus + 9.0
    x_bus_w, x_bus_e = cvb[0], s2["vss"][2]
    rect(TM1, x_bus_w, y_bus, x_bus_e, H - 0.5)
    rect(TM1, cvb[0] + 0.17, cvb[3] - 2.0, cvb[2] - 0.17, y_bus + 1.0)
    a, y, b = s2["vss"]
    stack(M2, TM1, x_bus_w, H - 2.5, a - 1.0, H - 0.5)
    x0, y0, x1 = s1["vss_strap"]
    rect(TM2, x0, y0, x1, H - 0.5)
    via_array(TM1, x0, y_bus, x1, H - 0.5)
    stack(M2, TM1, a, y, b, H - 0.5)
    label(TM1, "VSS", (a + b) / 2, H - 4.0)
    ports = (("S1", s1["s1"], y_m1 + 0.15), ("D1", s1["d1"], s1["d1_bar"][0]),
             ("D3", s2["d3"], y_m3), ("VDD", vdd_port, y_tab))
    for net, (a, b), y0 in ports:
        rect(TM2, a, y0, b, H - 0.5)
        label(TM2, net, (a + b) / 2, H - 2.0)
    label(M5, "RFIN", 1.5, cin[1] + 15.0)
    label(M5, "RFOUT", W - 1.5, co[1] + 12.0)

    # -- spines join each net's tracks; the bias pins are on the south edge
    spines = [("VDD", [pmos, rf]), ("IREFIN", [bias, pmos, switch]), ("PB", [bias, pmos]),
              ("VG1", [rf, bias]), ("X1", [rf, bias, pmos]),
              ("X3", [rf, bias, pmos]), ("VG3", [rf, bias]),
              ("VF", [bias, pmos]), ("ENB", [rf, bias, pmos, switch]),
              ("ENH", [pmos, switch]), ("VCAS", [rf, pmos, switch]),
              ("PREB", [rf, pmos, switch]), ("PRE", [rf, pmos, switch]),
              ("EN", [pmos, switch]), ("LOWGAIN", [pmos, switch]),
              ("IREF", [pmos, switch]), ("FG1", [bias]), ("FG3", [bias]),
              ("LGB", [rf, pmos, switch]), ("LGN", [pmos, switch]),
              ("LGH", [rf, pmos, switch])]
    pins = {"X1", "X3", "PRE", "EN", "LOWGAIN", "IREF", "FG1", "FG3"}
    for k, (net, channels) in enumerate(spines):
        x = SPINE_X + 1.0 + k * PITCH
        spine(net, x, channels, y_lo=1.0 if net in pins else None)
        if net in pins:
            label(M4, net, x, 1.5)
    # -- bias MIMs on the south edge east of the NMOS bias row; bottom plates
    # to the VSS ring
    x, mims = x_bias + 4.0, []
    for name, net in BIAS_MIMS:
        b = mim(name, x, 5.0)
        stack(M2, M5, b[0] - 0.6, 0.5, b[2] + 0.6, 2.5)
        rect(M5, b[0] - 0.6, 0.5, b[2] + 0.6, b[1])
        mims.append((b, net))
        x = b[2] + 5.0
    assert x < W - 2.5, "bias MIMs"
    # bias MIM top plates rise to their tracks in the NMOS bias channel
    for b, net in mims:
        x = next(x for x in [b[0] + 2.0 + 0.5 * i for i in range(100)]
                 if all(abs(x - s) > 0.8 for s in bias.stubs))
        plate_riser(b, x, bias.y[net])
        pad(M2, M4, x, bias.y[net])
        bias.span[net][0] = min(bias.span[net][0], x)
        bias.span[net][1] = max(bias.span[net][1], x)
    for channel in (bias, switch, rf):
        channel.finish(RING + 1.0, W - 4.0, 0.5, W - 0.5)
    pmos.finish(X0 - 1.0, x_pmos - 1.0, SPINE_X - 0.5, x_pmos)
    ring(W, H)
    return W, H


def ring(W, H):
    """Substrate-tied VSS ring: ties, Metal1 and Metal2."""
    for x0, y0, x1, y1 in ((0.5, 0.5, W - 0.5, 2.5), (0.5, H - 2.5, W - 0.5, H - 0.5),
                           (0.5, 0.5, 2.5, H - 0.5), (W - 2.5, 0.5, W - 0.5, H - 0.5)):
        rect(M1, x0, y0, x1, y1)
        rect(M2, x0, y0, x1, y1)
    tile_taps("ptap", 1.0, 1.0, W - 2.0, 2.0, 4.0, via=True)
    tile_taps("ptap", 1.0, H - 2.0, W - 2.0, H - 1.0, 4.0, via=True)
    tile_taps("ptap", 1.0, 5.0, 2.0, H - 3.0, 4.0, via=True)
    tile_taps("ptap", W - 2.0, 5.0, W - 1.0, H - 3.0, 4.0, via=True)


if __name__ == "__main__":
    CELLS.update(make_devices())
    W, H = build()
    lib = gdstk.Library("nilda_core")
    lib.add(top, *top.dependencies(True))
    lib.write_gds(OUT, timestamp=datetime.datetime(2026, 1, 1))  # same bytes each build
    print(f"{OUT}: {W:.1f} x {H:.1f} um, {W * H:.0f} um2")
    print("drawn gate resistance (ohm): device, ends contacted, fingers and contacts, bar, bar fed from, total")
    for name, ends, fingers, bar, fed, total in GATE_TABLE:
        print(f"  {name:3s} {ends}  {fingers:5.2f}  {bar:5.2f}  {fed:12s}  {total:5.2f}")
