# -----------------------------------------------------------------------------
# nilda_core.py   gdstk script that draws the NILDA core
# -----------------------------------------------------------------------------
# Devices are the kit's KLayout PCells (layout/pcells.py, run through
# $PYTHON_EXE); this script places them and draws the wiring into
# build/gds/nilda_core.gds. North edge: coil ports S1, D1, D3. West: RFIN.
# East: RFOUT. South: bias rows, bias MIMs and the pins of the bias.
#
# Wiring plan: every row of small devices has a channel below it; each gate,
# source and drain drops a Metal3 stub to its net's Metal2 track there. Metal4
# spines at the west end join a net's tracks in different channels. RF nets
# run on TopMetal1 and TopMetal2.

import datetime
import json
import os
import subprocess
import tempfile

import gdstk

# ---- device sizes, as in netlist/ (w and l in um) ---------------------------
MOS = {
    # bias mirror, nilda_bias.sp
    "MNr": ("nmos", 4, 1, 1),      "MNc": ("nmos", 4, 1, 1),
    "MPd": ("pmos", 96, 1, 12),    "MPa": ("pmos", 192, 1, 24),
    "MPb": ("pmos", 96, 1, 12),
    "M2r": ("nmos", 4, 0.13, 1),   "M1r": ("nmos", 6, 0.13, 1),
    "MF1": ("nmos", 160, 2, 16),   "MS1": ("nmos", 0.5, 3, 1),
    "M3r": ("nmos", 2.4, 0.13, 2),
    "MF3": ("nmos", 160, 2, 16),   "MS3": ("nmos", 0.5, 3, 1),
    "Mpi": ("pmos", 2, 0.13, 1),   "Mni": ("nmos", 1, 0.13, 1),
    "Ms1n": ("nmos", 10, 0.5, 2),  "Ms1p": ("pmos", 20, 0.5, 2),
    "Ms3n": ("nmos", 10, 0.5, 2),  "Ms3p": ("pmos", 20, 0.5, 2),
    "MFh": ("pmos", 8, 0.13, 2),   "Mpx1": ("nmos", 1, 0.13, 1),
    "Mpx3": ("nmos", 1, 0.13, 1),  "Mub": ("pmos", 1, 0.13, 1),
    # power-down network, nilda_pd.sp
    "Mi1p": ("pmos", 2, 0.13, 1),  "Mi1n": ("nmos", 1, 0.13, 1),
    "Mi2p": ("pmos", 4, 0.13, 1),  "Mi2n": ("nmos", 2, 0.13, 1),
    "Mcn": ("nmos", 4, 0.5, 1),    "Mcp": ("pmos", 8, 0.5, 1),
    "Mh": ("pmos", 20, 0.13, 4),
    "Mdg1": ("nmos", 1, 0.13, 1),  "Mdg3": ("nmos", 1, 0.13, 1),
    "Mdv1": ("nmos", 1, 0.13, 1),  "Mdv3": ("nmos", 1, 0.13, 1),
    "Mdc": ("nmos", 1, 0.13, 1),   "Mdr": ("nmos", 1, 0.13, 1),
    # stages, nilda_stage1.sp and nilda_stage2.sp
    "M1": ("nmos", 300, 0.13, 50),
    "M2": ("nmos", 200, 0.13, 50),
    "M3": ("nmos", 105.6, 0.13, 88),
}
MIM = {  # w, l
    "Cx1": (18, 18), "Cb1": (18, 18), "Cx3": (18, 18), "Cb3": (18, 18),
    "Ccas": (40, 40), "Cin": (51.6, 51.6), "Cex": (8.8, 8.8),
    "Cd": (20.5, 20.5), "Cc": (25.8, 25.8), "Co": (24.2, 24.2),
}
RES = {  # rppd w, l
    "Rsr": (4, 2.3), "Rp1": (0.5, 5.7), "Rp3": (0.5, 5.7),
    "Rb1": (0.5, 19), "Rb3": (0.5, 19), "Rd": (1, 1.6), "Ro": (1, 3.7),
}
# the PMOS copies are drawn as two-finger units, interleaved
UNIT_NG = 2
assert MOS["MPd"] == MOS["MPb"], "MPd and MPb are one size"
assert MOS["MPa"][1:] == (2 * MOS["MPd"][1], MOS["MPd"][2], 2 * MOS["MPd"][3]), \
    "MPa is two MPd"

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "nilda_core.gds")
DEVICES = os.path.join(ROOT, "build", "gds", "nilda_core_devices.gds")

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
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    # The kit's PCell library writes and deletes fixed file names in the
    # temporary folder as it loads, so two builds at once break each other
    # unless each has a folder of its own.
    with tempfile.TemporaryDirectory() as scratch:
        subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"),
                        DEVICES + ".json", DEVICES], check=True,
                       env=dict(os.environ, TMPDIR=scratch))
    return {c.name: c for c in gdstk.read_gds(DEVICES).cells}


CELLS = make_devices()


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
        tap = CELLS["ptap" if self.rail == "VSS" else "ntap"]
        x = x0
        while x + 1.0 <= x1:
            top.add(gdstk.Reference(tap, (x, self.tap_y - 0.5)))
            via_array(M1, x + 0.08, self.tap_y - 0.3, x + 0.92, self.tap_y + 0.3)
            x += 4.0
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


def place_row(items, x, y, ch):
    """items: (cell, g, s, d) for MOS or (name, a, b) for rppd."""
    top_y = y
    for it in items:
        if it[0] in RES:
            right = row_res(it[0], x, y, it[1], it[2], ch)
            top_y = max(top_y, y + RES[it[0]][1] + 0.5)
            x = right + GAP - 0.6
        else:
            m = row_mos(it[0], x, y, *it[1:], ch)
            top_y = max(top_y, y + m.h + 0.55)
            x = m.x1 + GAP
    return x, top_y


# ---- floorplan ---------------------------------------------------------------
X0 = 26.0                      # rows start east of the spine zone
SPINE_X = 5.0                  # first spine


def copies_order():
    """Interleaved PMOS copies, DABA ... ABAD: every other unit is MPa,
    mirrored about the centre; the dummies are added at the ends."""
    half = []
    for _ in range(MOS["MPd"][3] // UNIT_NG // 2):
        half += ["MPd", "MPa", "MPb", "MPa"]
    return half + half[::-1]


DRAIN_OF = {"MPd": "PB", "MPa": "X1", "MPb": "X3"}

ROW1 = [("MNr", "IREFIN", "VSS", "IREFIN"), ("MNc", "IREFIN", "VSS", "PB"),
        ("MS1", "IREFIN", "VSS", "VG1"), ("MF1", "FG1", "VG1", "VF"),
        ("Mdv1", "ENB", "VSS", "VG1"), ("Mpx1", "ENB", "VSS", "X1"),
        ("Mpx3", "ENB", "VSS", "X3"), ("Mdv3", "ENB", "VSS", "VG3"),
        ("MF3", "FG3", "VG3", "VF"), ("MS3", "IREFIN", "VSS", "VG3")]
ROW2 = ([("Mub", "ENH", "VDD", "PB"), ("MPdum", "VDD", "VDD", "VDD")]
        + [("MPunit", "PB", "VDD", DRAIN_OF[c]) for c in copies_order()]
        + [("MPdum", "VDD", "VDD", "VDD"),
           ("MFh", "ENB", "VDD", "VF"), ("Mh", "ENB", "VDD", "VCAS"),
           ("Ms1p", "PREB", "VG1", "P1"), ("Ms3p", "PREB", "VG3", "P3"),
           ("Mpi", "PRE", "VDD", "PREB"), ("Mi1p", "EN", "VDD", "ENB"),
           ("Mi2p", "ENB", "VDD", "ENH"), ("Mcp", "ENB", "IREFIN", "IREF")])
ROW3 = [("Mni", "PRE", "VSS", "PREB"), ("Ms1n", "PRE", "VG1", "P1"),
        ("Ms3n", "PRE", "VG3", "P3"), ("Mi1n", "EN", "VSS", "ENB"),
        ("Mi2n", "ENB", "VSS", "ENH"), ("Mcn", "ENH", "IREFIN", "IREF"),
        ("Mdc", "ENB", "VSS", "VCAS"), ("Mdr", "ENB", "VSS", "IREFIN"),
        ("Rsr", "VSS", "Z1")]
# under each stage, so that G1 and G3 stay short: bias feed, PRE feed and
# power-down pull-down of the RF gate
ROW_G1 = [("Mdg1", "ENB", "VSS", "G1"), ("Rp1", "P1", "G1"), ("Rb1", "VG1", "G1")]
ROW_G3 = [("Mdg3", "ENB", "VSS", "G3"), ("Rp3", "P3", "G3"), ("Rb3", "VG3", "G3")]
NETS1 = ["IREFIN", "PB", "VG1", "FG1", "VF", "ENB", "X1", "X3", "VG3", "FG3",
         "VCAS"]
NETS2 = ["PB", "X1", "X3", "ENH", "ENB", "VF", "VCAS", "PREB", "VG1", "P1",
         "VG3", "P3", "PRE", "EN", "IREFIN", "IREF"]
NETS3 = ["PRE", "PREB", "VG1", "P1", "VG3", "P3", "EN", "ENB", "ENH",
         "IREFIN", "IREF", "VCAS", "Z1"]
NETS0 = ["G1", "G3", "P1", "P3", "VG1", "VG3", "ENB", "VDD", "Z1", "X1",
         "VCAS", "X3"]
MIM_ROW = [("Cx1", "X1"), ("Cb1", "VG1"), ("Cx3", "X3"), ("Cb3", "VG3"),
           ("Ccas", "VCAS")]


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
    x = x0
    while x + 1.0 <= x1:
        top.add(gdstk.Reference(CELLS["ptap"], (x, yc - 0.5)))
        x += 2.5
    rect(M1, x0, yc - 0.5, x - 1.5, yc + 0.5)
    return x - 1.5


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


def stage1(xa, ym1, ch0):
    """M1 under M2 with their drain-source bar between, replicas east."""
    m1 = Mos("M1", xa, ym1)
    yx = ym1 + m1.h                    # X1 bar just above M1
    ym2 = yx + 1.0
    m2 = Mos("M2", xa, ym2)
    ytop = ym2 + m2.h + 4.0
    ns = len(m1.strips)
    even, odd = list(range(0, ns, 2)), list(range(1, ns, 2))
    # X1 of stage 1: M1 drains up, M2 sources down, one bar between
    m1.extend(odd, yx + 0.5)
    m2.extend(even, yx + 0.2)
    rect(M1, m2.strips[0][0], yx + 0.2, m2.strips[even[-1]][1], yx + 0.5)
    # G1: gate bar below M1, out to the west
    g1y = m1.gate_bar("bot", x_from=xa - 4.0)
    stack(M1, TM1, xa - 4.0, g1y - 0.85, xa - 2.0, g1y + 0.85)
    ch0.drop("G1", xa - 3.0, g1y)
    # VCAS: gate bar above M2, out to the west
    vcy = m2.gate_bar("top", x_from=xa - 1.0)
    pad(M1, M3, xa - 0.8, vcy)
    ch0.drop("VCAS", xa - 0.8, vcy)
    # S1 on Metal2 over M1, D1 on Metal2 over M2, each on the half of the
    # fingers away from the X1 bar, which keeps them off X1
    ys, yd = ym1 + m1.h / 2, ym2 + m2.h / 2
    m1.drain_bar(even, ym1 + 0.15, ys)
    m2.drain_bar(odd, yd, ym2 + m2.h - 0.15)
    xm = (xa + m1.x1) / 2
    stack(M2, TM2, xa + 1.0, ym1 + 0.15, xm - 2.0, ys)
    stack(M2, M3, xm + 1.0, yd, m2.x1 - 0.8, ym2 + m2.h - 0.15)
    stack(M3, TM2, xm + 1.0, yd, m2.x1 - 0.8, ytop)
    # replicas: M1r under M2r, Y1 bar between, a dummy each side
    xr = m1.x1 + 0.6
    d1, r1 = replica("M1", "M1r", xr, ym1)
    d2, r2 = replica("M2", "M2r", xr, ym2)
    r1.extend([1], yx + 0.5)
    r2.extend([0], yx + 0.2)
    rect(M1, r2.strips[0][0], yx + 0.2, r1.strips[1][1], yx + 0.5)
    # M1r gate (VG1) out east under the dummy
    gx = d1[1][0].x1 + 1.0
    gy = r1.gate_bar("bot", x_to=gx + 0.155)
    pad(M1, M3, gx, gy)
    ch0.drop("VG1", gx, gy)
    # M1r source Z1 and M2r drain X1 drop straight down
    zc = r1.xc(0)
    r1.drain_bar([0], ym1 + 1.0, ym1 + 2.0)
    pad(M2, M3, zc, ym1 + 1.5, 0.155, 0.3)
    ch0.drop("Z1", zc, ym1 + 1.5)
    xc1 = r2.xc(1)
    r2.drain_bar([1], ym2 + 0.6, ym2 + 1.4)
    pad(M2, M3, xc1, ym2 + 1.0, 0.155, 0.3)
    ch0.drop("X1", xc1, ym2 + 1.0)
    # M2r gate joins M2's gate on Metal2 over the dummy
    ry = r2.gate_bar("top")
    pad(M1, M2, r2.xc(0) + 0.255, ry, 0.3, 0.13)
    pad(M1, M2, m2.x1 - 0.4, vcy, 0.3, 0.13)
    rect(M2, m2.x1 - 0.7, ry - 0.13, r2.xc(0) + 0.555, ry + 0.13)
    # dummies of M1r: shorted in the gap, dropped to VSS
    for m, cy in d1:
        x = m.xc(1) if m.x > r1.x else m.xc(0)
        pad(M1, M3, x, cy)
        ch0.drop("VSS", x, cy)
    # substrate ties below M1 and above M2, joined east of the replicas;
    # M2r's dummies reach the upper ones
    xv = gx + 2.0
    yt = vcy + 1.3
    for m, cy in d2:
        rect(M1, m.strips[0][0], cy, m.strips[-1][1], yt)
    tap_bar(xa - 1.0, xv + 1.0, yt)
    yb = g1y - 1.3
    tap_bar(xa - 1.0, xv + 1.0, yb)
    for y in (yb, yt):
        rect(M1, xa - 1.0, y - 0.5, xv + 0.4, y + 0.5)
    rect(M1, xv - 0.4, yb, xv + 0.4, yt)
    pad(M1, M3, xv, yb)
    ch0.drop("VSS", xv, yb)
    return dict(g1y=g1y, s1=(xa + 1.0, xm - 2.0), d1=(xm + 1.0, m2.x1 - 0.8),
                ym2=ym2, ytop=ytop, xe=xv + 1.0)


def stage2(xa, ym3, ch0):
    """M3 with its replica east; sources up to a tied VSS bar."""
    m3 = Mos("M3", xa, ym3)
    ns = len(m3.strips)
    even, odd = list(range(0, ns, 2)), list(range(1, ns, 2))
    yt = ym3 + m3.h + 1.1
    m3.extend(even, yt)
    g3y = m3.gate_bar("bot", x_from=xa - 3.0)
    stack(M1, M5, xa - 3.5, g3y - 0.6, xa - 1.5, g3y + 0.6)
    ch0.drop("G3", xa - 2.5, g3y)
    m3.drain_bar(odd, ym3 + 0.15, ym3 + m3.h - 0.15)
    xm = (xa + m3.x1) / 2
    stack(M2, M3, xm + 1.0, ym3 + 0.15, m3.x1 - 0.8, ym3 + m3.h - 0.15)
    stack(M3, TM2, xm + 1.0, ym3 + 0.15, m3.x1 - 0.8, ym3 + 6.0)
    xr = m3.x1 + 0.6
    dums, r = replica("M3", "M3r", xr, ym3)
    for m, cy in dums:
        rect(M1, m.strips[0][0], cy, m.strips[-1][1], yt)
    r.extend([0, 2], yt)
    gx = dums[1][0].x1 + 1.0
    gy = r.gate_bar("bot", x_to=gx + 0.155)
    pad(M1, M3, gx, gy)
    ch0.drop("VG3", gx, gy)
    xc = r.xc(1)
    r.drain_bar([1], ym3 + 0.2, ym3 + 1.0)
    pad(M2, M3, xc, ym3 + 0.6)
    ch0.drop("X3", xc, ym3 + 0.6)
    xe = tap_bar(xa - 1.0, gx + 1.0, yt)
    # VSS strap on Metal3 from the tie bar down to C0, over the west half
    stack(M1, M2, xa + 1.0, yt - 0.4, xm - 2.0, yt + 0.4)
    via_array(M2, xa + 1.0, yt - 0.4, xm - 2.0, yt + 0.4)
    rect(M3, xa + 1.0, ch0.y["VSS"] - 0.3, xm - 2.0, yt + 0.4)
    via_array(M2, xa + 1.0, ch0.y["VSS"] - 0.3, xm - 2.0, ch0.y["VSS"] + 0.3)
    ch0.span["VSS"][1] = max(ch0.span["VSS"][1], xm)
    return dict(g3y=g3y, d3=(xm + 1.0, m3.x1 - 0.8), ytop=ym3 + 6.0, xe=xe,
                vss=(xa + 1.0, yt, xm - 2.0))


def build():
    RING = 3.0
    # -- row 1: bias NMOS; row 2: PMOS copies and switches; row 3: NMOS
    ch1 = Channel("C1", RING + 1.0, NETS1, "VSS")
    x1, y = place_row(ROW1, X0, ch1.top + 0.8, ch1)
    ch2 = Channel("C2", y, NETS2, "VDD")
    x2, y = place_row(ROW2, X0, ch2.top + 0.8, ch2)
    rect(NWELL, X0 - 2.0, ch2.tap_y - 1.0, x2, y)
    ch3 = Channel("C3", y + 0.5, NETS3, "VSS")
    x3, y = place_row(ROW3, X0, ch3.top + 0.8, ch3)
    ch0 = Channel("C0", y, NETS0, "VSS")
    # -- gate feeds of both stages, then the RF band
    place_row(ROW_G1, 78.0, ch0.top + 0.8, ch0)
    yB = ch0.top + 1.0
    cin = mim("Cin", 6.0, yB + 2.0)
    ym3 = cin[3] - 10.0                # stage 2, and the top of stage 1
    f1, f2 = (MOS[m][1] / MOS[m][3] for m in ("M1", "M2"))
    ym1 = ym3 + 3.0 - f1 - f2
    s1 = stage1(75.0, ym1, ch0)
    # Cin: bottom plate RFIN to the west edge, top plate G1 to M1's gate
    rect(M5, 0.5, cin[1] + 10.0, cin[0], cin[1] + 20.0)
    rect(TM1, cin[2] - 1.0, s1["g1y"] - 0.85, 73.0, s1["g1y"] + 0.85)
    # Cex beside M1: top plate G1, bottom plate S1
    cex = mim("Cex", 61.0, ym1 + 1.2)
    rect(TM1, cex[0] - 0.01, s1["g1y"], cex[2] + 0.01, cex[1] + 1.0)
    rect(M5, cex[2], ym1 + 0.8, 77.0, ym1 + 2.6)
    # D1 on TopMetal1 east to Cd and Cc; Rd beside Cd
    yd = s1["ytop"]
    cd = mim("Cd", s1["xe"] + 4.0, yd - 0.5 - MIM["Cd"][1])
    cc = mim("Cc", cd[2] + 9.0, yd - 0.5 - MIM["Cc"][1])
    place_row(ROW_G3, cc[0] - 20.0, ch0.top + 0.8, ch0)
    rect(TM1, s1["d1"][0], yd - 5.0, cc[0] + 3.0, yd)
    xrd = cd[2] + 3.0
    top.add(gdstk.Reference(CELLS["Rd"], (xrd, yd - 12.0)))
    wd, ld = RES["Rd"]
    stack(M1, TM1, xrd - 0.4, yd - 12.0 + ld + 0.13, xrd + wd + 0.4, yd - 4.0)
    stack(M1, M5, xrd - 0.2, yd - 12.0 - 1.5, xrd + wd + 0.2, yd - 12.0 - 0.13)
    rect(M5, cd[2], yd - 14.0, xrd + wd + 0.2, yd - 12.0 - 0.13)
    # Cd's bottom plate to VDD
    stack(M3, M5, cd[0] + 2.0, cd[1] - 0.6, cd[0] + 4.0, cd[1] + 1.0)
    ch0.drop("VDD", cd[0] + 3.0, cd[1])
    # stage 2: G3 from Cc's bottom plate
    xm3 = cc[2] + 6.0
    s2 = stage2(xm3, ym3, ch0)
    rect(M5, cc[2], s2["g3y"] - 0.6, xm3 - 1.5, s2["g3y"] + 0.6)
    # D3 on TopMetal1 east to Co; Co's bottom plate is RFOUT
    co = mim("Co", s2["xe"] + 6.0, ym3 + 4.2 - MIM["Co"][1])
    rect(TM1, s2["d3"][0], ym3 + 0.2, co[0] + 2.0, ym3 + 5.0)
    W = co[2] + 10.0
    rect(M5, co[2], co[1] + 8.0, W - 0.5, co[1] + 16.0)
    xro = co[2] + 4.0
    wr, lr = RES["Ro"]
    top.add(gdstk.Reference(CELLS["Ro"], (xro, co[1] - 2.0)))
    stack(M1, M5, xro - 0.2, co[1] - 2.0 + lr + 0.13, xro + wr + 0.2, co[1] + 9.0)
    stack(M1, M3, xro - 0.2, co[1] - 4.0, xro + wr + 0.2, co[1] - 2.13)
    ch0.drop("VSS", xro + wr / 2, co[1] - 3.0)
    H = cin[3] + 4.0
    # M3's sources: a wide strap from their tie bar to the north ring
    a, y, b = s2["vss"]
    stack(M1, M2, a, y + 0.7, b, H - 3.0)
    rect(M1, a, y, b, H - 1.0)
    rect(M2, a, y, b, H - 1.0)
    # coil ports to the north edge on TopMetal2
    for net, (a, b), y0 in (("S1", s1["s1"], ym1), ("D1", s1["d1"], s1["ym2"]),
                            ("D3", s2["d3"], ym3)):
        rect(TM2, a, y0, b, H - 0.5)
        label(TM2, net, (a + b) / 2, H - 2.0)
    label(M5, "RFIN", 1.5, cin[1] + 15.0)
    label(M5, "RFOUT", W - 1.5, co[1] + 12.0)

    # -- channels, spines and the ring
    spines = [("VDD", [ch2, ch0]), ("IREFIN", [ch1, ch2, ch3]), ("PB", [ch1, ch2]),
              ("VG1", [ch0, ch1, ch2, ch3]), ("X1", [ch0, ch1, ch2]),
              ("X3", [ch0, ch1, ch2]), ("VG3", [ch0, ch1, ch2, ch3]),
              ("VF", [ch1, ch2]), ("ENB", [ch0, ch1, ch2, ch3]), ("ENH", [ch2, ch3]),
              ("VCAS", [ch0, ch1, ch2, ch3]), ("P1", [ch0, ch2, ch3]),
              ("P3", [ch0, ch2, ch3]),
              ("PREB", [ch2, ch3]), ("PRE", [ch2, ch3]), ("EN", [ch2, ch3]),
              ("IREF", [ch2, ch3]), ("Z1", [ch0, ch3]), ("FG1", [ch1]),
              ("FG3", [ch1])]
    pins = {"VDD", "X1", "X3", "PRE", "EN", "IREF", "FG1", "FG3"}
    for k, (net, chs) in enumerate(spines):
        x = SPINE_X + 1.0 + k * PITCH
        spine(net, x, chs, y_lo=1.0 if net in pins else None)
        if net in pins:
            label(M4, net, x, 1.5)
    # -- bias MIMs east of the rows: the small ones on the south edge beside
    # row 1, Ccas above them; bottom plates to the VSS ring
    x, mims = x1 + 4.0, []
    for name, net in MIM_ROW[:-1]:
        b = mim(name, x, 5.0)
        stack(M2, M5, b[0] - 0.6, 0.5, b[2] + 0.6, 2.5)
        rect(M5, b[0] - 0.6, 0.5, b[2] + 0.6, b[1])
        mims.append((b, net))
        x = b[2] + 5.0
    name, net = MIM_ROW[-1]
    b = mim(name, W - 6.5 - MIM[name][0], mims[-1][0][3] + 5.0)
    assert b[0] > x2 + 4.0 and b[3] + 3.0 < ch0.y0 and x < W - 2.5, "bias MIMs"
    stack(M2, M5, W - 2.5, b[1], W - 0.5, b[1] + 10.0)
    rect(M5, b[2], b[1], W - 0.5, b[1] + 10.0)
    mims.append((b, net))
    # bias MIM top plates rise to their tracks in C1
    for b, net in mims:
        x = next(x for x in [b[0] + 2.0 + 0.5 * i for i in range(100)]
                 if all(abs(x - s) > 0.8 for s in ch1.stubs))
        plate_riser(b, x, ch1.y[net])
        pad(M2, M4, x, ch1.y[net])
        ch1.span[net][0] = min(ch1.span[net][0], x)
        ch1.span[net][1] = max(ch1.span[net][1], x)
    for ch in (ch1, ch3, ch0):
        ch.finish(RING + 1.0, W - 4.0, 0.5, W - 0.5)
    ch2.finish(X0 - 1.0, x2 - 1.0, SPINE_X - 0.5, x2)
    ring(W, H)
    label(M2, "VSS", 1.5, H / 2)
    return W, H


def ring(W, H):
    """Substrate-tied VSS ring: ties, Metal1 and Metal2."""
    for x0, y0, x1, y1 in ((0.5, 0.5, W - 0.5, 2.5), (0.5, H - 2.5, W - 0.5, H - 0.5),
                           (0.5, 0.5, 2.5, H - 0.5), (W - 2.5, 0.5, W - 0.5, H - 0.5)):
        rect(M1, x0, y0, x1, y1)
        rect(M2, x0, y0, x1, y1)
    for x in [1.0 + 4.0 * i for i in range(int((W - 3) / 4) + 1)]:
        for y in (1.0, H - 2.0):
            top.add(gdstk.Reference(CELLS["ptap"], (x, y)))
            via_array(M1, x + 0.08, y + 0.2, x + 0.92, y + 0.8)
    for y in [5.0 + 4.0 * i for i in range(int((H - 8) / 4) + 1)]:
        for x in (1.0, W - 2.0):
            top.add(gdstk.Reference(CELLS["ptap"], (x, y)))
            via_array(M1, x + 0.08, y + 0.2, x + 0.92, y + 0.8)


if __name__ == "__main__":
    W, H = build()
    lib = gdstk.Library("nilda_core")
    lib.add(top, *top.dependencies(True))
    lib.write_gds(OUT, timestamp=datetime.datetime(2026, 1, 1))  # same bytes each build
    print(f"{OUT}: {W:.1f} x {H:.1f} um, {W * H:.0f} um2")
