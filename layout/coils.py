# -----------------------------------------------------------------------------
# coils.py   gdstk script that draws the coil cells Ls, Ld, Lo and Lg
# -----------------------------------------------------------------------------
# One table, layout/coils.toml, holds every drawn coil. Each is a cell of its
# own, build/gds/nilda_<coil>.gds, ports P M VSS:
#
# kind "inductor2" (Ls, Ld, Lo): the kit's inductor2 PCell (TopMetal2 winding,
#   TopMetal1 underpasses), made through $PYTHON_EXE (KLayout's Python,
#   layout/pcells.py), with
#   - its two leads carried LEAD um further south on the lead's metal, out of
#     the IND marker, and labelled P (the PCell's LA, west) and M (LB, east);
#   - a ring of substrate ties around the IND marker, open at the north so
#     that it is no shorted turn under the coil, on Metal1 labelled VSS. The
#     kit's LVS deck takes the substrate under the marker as the coil's third
#     terminal; the ring ties that substrate to VSS.
#
# kind "dual_layer" (Lg): an octagonal spiral of two stacked windings, drawn
#   here from lg_segments(): from P, TopMetal2 winds inwards, clockwise seen
#   from above, a TopVia2 array drops to TopMetal1 at the inner end, and
#   TopMetal1 winds outwards, clockwise again, on the same tracks under
#   TopMetal2, to M. The currents of both layers circulate the same way, so
#   their fluxes add. Both leads leave the outer track at the south on their
#   own layer. The inductor2 PCell's fill and extraction blocking layers
#   cover the winding, but no IND marker and no inductor2 text: the kit's
#   LVS deck would take an IND-marked winding for a one-turn inductor. The
#   same open tie ring as above carries VSS. LVS of Lg is stood in for by
#   the geometry check below.
#
# Usage: python3 layout/coils.py [--table layout/coils.toml] [--out build/gds]
#                                [coil ...]
#        python3 layout/coils.py --check [--table ...] [--out ...]
#   --check reads the written cells back and compares them with the table:
#   Lg's metal with polygons rebuilt from lg_segments(), its vias, its port
#   labels; the inductor2 cells' w, s, d and nr_r. Exit 1 on a difference.

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "layout", "coils.toml")
OUT = os.path.join(ROOT, "build", "gds")
STAMP = datetime.datetime(2026, 1, 1)   # one GDS timestamp: the same bytes each build

# ---- layers (GDS layer, datatype) -------------------------------------------
M1, TM1, TM2, TV2 = (8, 0), (126, 0), (134, 0), (133, 0)
IND = (27, 0)
TEXT = (63, 0)
LABEL_TYPE = 25
METAL = {"TopMetal2": TM2, "TopMetal1": TM1}
# what the kit's inductor2 PCell draws over its winding, IND aside: PWell
# block, the nofill layers of Activ, GatPoly, Metal1-5, TopMetal1-2, NoRCX
BLOCK_LAYERS = [(46, 21), (1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23),
                (67, 23), (126, 23), (134, 23), (148, 0)]

# ---- drawing constants, um ----------------------------------------------------
GRID = 0.005      # the kit's grid
LEAD = 10.0       # lead carried beyond the PCell's pin: room for a label
RING_GAP = 3.0    # blocked area's edge to the tie ring's inner edge
RING_W = 2.0      # Metal1 width of the tie ring
TIE_PITCH = 4.0   # one 1 um ptap1 every TIE_PITCH along the ring
RING_OPEN = 20.0  # the north side's opening
MARGIN = 30.0     # winding's outer edge to the blocked area's edge (as the PCell)
LEAD_END = -1.0 - LEAD   # y of both leads' ends: where the PCell's carried leads end

# ---- the kit's rules that bound Lg (sg13g2_tech_default.json) ----------------
TM2_MIN_W, TM2_MIN_S = 2.0, 2.0     # TM2.a, TM2.b (TM1.a/b, 1.64, are looser)
# TM2.bR: 5 um space beside a TopMetal2 line wider than 5 um over a parallel
# run of more than 50 um. The kit's deck waives it under an IND marker, which
# Lg has not; a winding whose drawn pieces, the diagonals' included, are wider
# than TM2_WIDE_W is held to TM2_WIDE_S on every side, whatever its runs (its
# flats are longer than 50 um at any useful size)
TM2_WIDE_W, TM2_WIDE_S = 5.0, 5.0
SLIT_W = 30.0                       # Slt.c: widest metal without slits
FILL_BLOCK_MAX = 400.0              # GFil.i: largest GatPoly:nofill bounding box
TV2_A, TV2_B, TV2_ENC = 0.9, 1.06, 0.5   # TV2.a size, TV2.b space, TV2.c/d enclosure

# ---- check tolerances ---------------------------------------------------------
# Mitred joins of pieces whose widths differ by nanometres (the diagonal
# ones, see lg_segments) leave specks of some 1e-5 um2 against the rebuilt
# metal. A missing piece is caught apart from the areas, whatever its size:
# each piece's centreline must lie under drawn metal.
AREA_TOL = 1e-4   # |XOR| and |drawn - sum(length x width)|, relative to the layer's area
SIZE_TOL = 0.02   # inductor2 sizes read from the GDS against the table, um

KEYS = {"inductor2": ("w", "s", "d", "nr_r", "position"),
        "dual_layer": ("w", "s", "d_out", "turns", "position")}


class CoilError(Exception):
    """A table or geometry that cannot be drawn as asked."""


# ---- the geometry table -----------------------------------------------------
def on_grid(v, step):
    return abs(v / step - round(v / step)) < 1e-6


def number(name, entry, key):
    v = entry[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise CoilError(f"{name}.{key} = {v!r} is no number")
    return float(v)


def read_table(path=TABLE):
    """Every entry of the table, checked: {coil: {kind, ...}} in um."""
    if not os.path.isfile(path):
        raise CoilError(f"no coil table at {path}")
    with open(path, "rb") as f:
        try:
            table = tomllib.load(f)
        except tomllib.TOMLDecodeError as e:
            raise CoilError(f"{path}: {e}") from None
    if not table:
        raise CoilError(f"{path} holds no coil")
    coils = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise CoilError(f"{path}: {name} is no table")
        kind = entry.get("kind")
        if kind not in KEYS:
            raise CoilError(f"{path}: {name} is of kind {kind!r}, not one of {', '.join(KEYS)}")
        keys = set(entry) - {"kind"}
        if set(KEYS[kind]) - keys:
            raise CoilError(f"{path}: {name} lacks {', '.join(sorted(set(KEYS[kind]) - keys))}")
        if keys - set(KEYS[kind]):
            raise CoilError(f"{path}: {name} has unknown keys {', '.join(sorted(keys - set(KEYS[kind])))}")
        pos = entry["position"]
        if (not isinstance(pos, list) or len(pos) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in pos)):
            raise CoilError(f"{path}: {name}.position must be [x, y] in um")
        coil = {"kind": kind, "position": [float(v) for v in pos]}
        for key in KEYS[kind][:3]:
            coil[key] = number(name, entry, key)
            if coil[key] <= 0:
                raise CoilError(f"{path}: {name}.{key} = {coil[key]:g} must be positive")
        if kind == "inductor2":
            n = entry["nr_r"]
            if isinstance(n, bool) or not isinstance(n, int) or n < 1:
                raise CoilError(f"{path}: {name}.nr_r = {n!r} must be a whole number of turns >= 1")
            coil["nr_r"] = n
            if coil["w"] < 2.0 or coil["s"] < 2.1:
                raise CoilError(f"{path}: {name}: the PCell's least w and s are 2 and 2.1 um")
            if not (on_grid(coil["w"], 2 * GRID) and on_grid(coil["s"], GRID)
                    and on_grid(coil["d"], 2 * GRID)):
                raise CoilError(f"{path}: {name}: w and d must be on a 10 nm grid and s on 5 nm")
        else:
            t = number(name, entry, "turns")
            if t < 0.5 or not on_grid(t, 0.5):
                raise CoilError(f"{path}: {name}.turns = {t:g} must be 0.5, 1, 1.5, ...")
            coil["turns"] = t
            lg_check_sizes(coil["w"], coil["s"], coil["d_out"], f"{path}: {name}")
        coils[name] = coil
    return coils


def lg_check_sizes(w, s, d_out, where="lg"):
    if w < TM2_MIN_W or s < TM2_MIN_S:
        raise CoilError(f"{where}: w and s must be at least {TM2_MIN_W:g} and {TM2_MIN_S:g} um (TM2.a, TM2.b)")
    if lg_diagonal_width(w) > TM2_WIDE_W + 1e-9 and s < TM2_WIDE_S - 1e-9:
        raise CoilError(f"{where}: s {s:g} beside a w {w:g} winding (diagonals {lg_diagonal_width(w):.4f}), "
                        f"wider than {TM2_WIDE_W:g} um, must be at least {TM2_WIDE_S:g} um (TM2.bR)")
    if not (on_grid(w, 2 * GRID) and on_grid(s, GRID) and on_grid(d_out, 2 * GRID)):
        raise CoilError(f"{where}: w and d_out must be on a 10 nm grid and s on 5 nm")
    if lg_diagonal_width(w) > SLIT_W:
        raise CoilError(f"{where}: w {w:g} is drawn {lg_diagonal_width(w):.4f} um wide on the "
                        f"diagonals, over the {SLIT_W:g} um that needs slits (Slt.c); none are drawn")
    if d_out + 2 * MARGIN > FILL_BLOCK_MAX:
        raise CoilError(f"{where}: d_out {d_out:g} makes a blocked area {d_out + 2 * MARGIN:g} um across, "
                        f"over the {FILL_BLOCK_MAX:g} um of GFil.i")


# ---- Lg: one source of truth for its geometry ---------------------------------
def nm(v):
    return int(round(v * 1000))


def up5(v):
    """The next 5 nm step at or above v nm."""
    return 5 * math.ceil(v / 5 - 1e-9)


def down5(v):
    return 5 * math.floor(v / 5 + 1e-9)


def lg_diagonal_width(w):
    """The drawn width of Lg's diagonal pieces: the next step at or above w
    that puts both edges on lines x + y = const on the 5 nm grid."""
    return 2 * up5(nm(w) / 2 * math.sqrt(2)) / math.sqrt(2) / 1000


def lg_vias_per_side(w):
    """TopVia2 across a w wide track: 0.9 um vias at 1.06 um space, 0.5 um in."""
    return int((w - 2 * TV2_ENC + TV2_B + 1e-9) // (TV2_A + TV2_B))


def lg_segments(w, s, d_out, turns):
    """Lg's winding as centrelines: (segments, vias), um, cell coordinates.

    segments: (layer, x0, y0, x1, y1, width), straight pieces on "TopMetal2"
      or "TopMetal1", in the order the current flows from P to M: the P lead,
      TopMetal2 inwards, then TopMetal1 outwards and the M lead. Consecutive
      pieces of a layer share their end points (mitred joins); the pieces
      that end at a via are drawn width/2 beyond it, a square landing.
    vias: ("TopVia2", x, y, count), a square array centred on (x, y).

    The octagon's centre is at (0, d_out/2 + MARGIN), its blocked area's south
    edge at y = 0 and both leads end at y = LEAD_END. Track i (0 outermost)
    has its flats' centrelines at R_i = d_out/2 - w/2 - i(w + s) from the
    centre. The diagonal pieces sit on lines |x| + |y| = K_i whose constants
    are on the 5 nm grid; their width is the next step of 5 nm/sqrt(2) at or
    above w (at most 7.1 nm more), so that every corner of the drawn metal is
    on the grid and every 45-degree edge exact. The diagonal pitch is rounded
    up too, so no space is under s.

    turns, per layer, from its lead to the via, in steps of 1/2. TopMetal2
    winds clockwise from P (south, x > 0) and steps one track inwards on
    each pass of the north-east side with a vertical jog; after floor(turns)
    jogs it ends at the via, on the axis x = 0: on the south flat for whole
    turns, on the north flat for half ones. TopMetal1 is TopMetal2 mirrored
    about x = 0 and run backwards, so it winds clockwise too, outwards, with
    its jogs on the north-west side, and ends at M (south, x < 0). There are
    floor(turns) + 1 tracks; the innermost holds 3/8 of a turn on each layer
    for whole turns, a full turn for half ones.
    """
    lg_check_sizes(w, s, d_out)
    if turns < 0.5 or not on_grid(turns, 0.5):
        raise CoilError(f"lg: turns = {turns:g} must be 0.5, 1, 1.5, ...")
    W, S, D = nm(w), nm(s), nm(d_out)
    H, P = W // 2, W + S
    k = int(math.floor(turns + 1e-9))     # jogs; tracks 0..k
    half = not on_grid(turns, 1.0)
    E = up5(H * math.sqrt(2))             # diagonal half width, in units of x + y
    PD = up5(2 * E + S * math.sqrt(2))    # diagonal pitch, in units of x + y
    R = [D // 2 - H - i * P for i in range(k + 1)]
    K0 = down5(D // 2 * math.sqrt(2)) - E
    K = [K0 - i * PD for i in range(k + 1)]
    A = [K[i] - R[i] for i in range(k + 1)]   # half length of a flat
    if A[k] <= 0:
        raise CoilError(f"lg: {k + 1} tracks of w {w:g} s {s:g} do not fit in d_out {d_out:g}")
    yc = D // 2 + nm(MARGIN)
    XL = up5((W + S) / 2)                 # the leads' x: P at +XL, M at -XL
    # jogs on the north-east side, P apart, the middle one mid-side
    X0 = up5((K0 - k * PD / 2) / 2 + (k - 1) * P / 2)
    X = [X0 - j * P for j in range(k)]

    def corners(i):   # clockwise from the south flat's west end, centre at origin
        a, r = A[i], R[i]
        return [(-a, -r), (-r, -a), (-r, a), (-a, r), (a, r), (r, a), (r, -a), (a, -r)]

    pts = [(XL, nm(LEAD_END) - yc), (XL, -R[0])]
    for i in range(k + 1):
        c = corners(i)
        if i == 0:
            seq = c[0:5]                   # from the lead west, round to the north flat
        else:                              # from the last jog's foot, round the same way
            seq = [(X[i - 1], K[i] - X[i - 1])] + c[5:8] + c[0:5]
        if i < k:
            pts += seq + [(X[i], K[i] - X[i])]     # then down the jog to the next track
        elif half:
            pts += seq[:-1] + [(0, R[i])]          # the via on the north flat
        else:
            pts += seq[:4] + [(0, -R[i])]          # the via on the south flat
    wd = lg_diagonal_width(w)             # 2E / sqrt(2)

    def pieces(layer, chain):
        out = []
        for (x0, y0), (x1, y1) in zip(chain, chain[1:]):
            width = w if (x0 == x1 or y0 == y1) else wd
            out.append((layer, x0 / 1000, (y0 + yc) / 1000, x1 / 1000, (y1 + yc) / 1000, width))
        return out

    tm2 = pieces("TopMetal2", pts)
    tm1 = pieces("TopMetal1", [(-x, y) for x, y in reversed(pts)])
    segments = tm2 + tm1
    n = lg_vias_per_side(w)
    vx, vy = pts[-1]
    vias = [("TopVia2", vx / 1000, (vy + yc) / 1000, n * n)]
    lg_fit(segments, X, half, w, s)
    return segments, vias


def lg_fit(segments, X, half, w, s):
    """Refuse a winding whose pieces are too short for their widths, that
    bends by more than 90 degrees (a jog off its side), or whose via landing
    comes within s of the last jog."""
    for seg in segments:
        if math.hypot(seg[3] - seg[1], seg[4] - seg[2]) < w - 1e-9:
            raise CoilError(f"lg: a {seg[0]} piece at ({seg[1]:.2f}, {seg[2]:.2f}) is shorter "
                            f"than w {w:g}: the winding does not fit in d_out")
    for a, b in zip(segments, segments[1:]):
        if a[0] != b[0]:
            continue
        turn = math.degrees(abs(math.remainder(math.atan2(b[4] - b[2], b[3] - b[1])
                                               - math.atan2(a[4] - a[2], a[3] - a[1]), 2 * math.pi)))
        if min(abs(turn - 45), abs(turn - 90)) > 1e-6:
            raise CoilError(f"lg: a {a[0]} bend of {turn:.0f} degrees at ({a[3]:.2f}, {a[4]:.2f}): "
                            f"the winding does not fit in d_out")
    if half and X:
        # the TopMetal2 landing on the north flat, w/2 east of x = 0, against the last jog
        if X[-1] / 1000 - w < s - 1e-9:
            raise CoilError("lg: the via landing is closer than s to the last jog")


def lg_block_octagon(d_out):
    """The blocked area: a regular octagon MARGIN outside the winding, its
    south flat on y = 0, corners on the grid."""
    r = nm(d_out) // 2 + nm(MARGIN)
    a = down5(r * math.sqrt(2)) - r
    pts = [(-a, -r), (-r, -a), (-r, a), (-a, r), (a, r), (r, a), (r, -a), (a, -r)]
    return [(x / 1000, (y + r) / 1000) for x, y in pts]


# ---- drawing from the segments ------------------------------------------------
def chains(segments):
    """Consecutive pieces of one layer that share their end points:
    [(layer, [points], [widths])]."""
    out = []
    for layer, x0, y0, x1, y1, width in segments:
        if out and out[-1][0] == layer and out[-1][1][-1] == (x0, y0):
            out[-1][1].append((x1, y1))
            out[-1][2].append(width)
        else:
            out.append((layer, [(x0, y0), (x1, y1)], [width]))
    return out


def at_via(point, vias):
    return any(abs(point[0] - v[1]) < 1e-6 and abs(point[1] - v[2]) < 1e-6 for v in vias)


def outline(points, widths, ext0, ext1):
    """Polygon of a mitred path: each edge is its piece's centreline moved by
    half its width, corners where neighbouring edges meet, ends square,
    extended by ext0 and ext1. Every corner must come out on the grid."""
    def unit(p, q):
        dx, dy = q[0] - p[0], q[1] - p[1]
        d = math.hypot(dx, dy)
        return dx / d, dy / d

    def meet(p, u, q, v):   # intersection of the lines p + t u and q + t v
        det = u[0] * v[1] - u[1] * v[0]
        t = ((q[0] - p[0]) * v[1] - (q[1] - p[1]) * v[0]) / det
        return p[0] + t * u[0], p[1] + t * u[1]

    us = [unit(p, q) for p, q in zip(points, points[1:])]
    sides = []
    for sign in (1, -1):
        side = []
        for i, (u, h) in enumerate(zip(us, (w / 2 for w in widths))):
            n = (-u[1] * sign * h, u[0] * sign * h)
            p = (points[i][0] + n[0], points[i][1] + n[1])
            if i == 0:
                side.append((p[0] - ext0 * u[0], p[1] - ext0 * u[1]))
            else:
                side.append(meet(prev_p, prev_u, p, u))
            prev_p, prev_u = p, u
        q = (points[-1][0] + n[0], points[-1][1] + n[1])
        side.append((q[0] + ext1 * us[-1][0], q[1] + ext1 * us[-1][1]))
        sides.append(side)
    poly = sides[0] + sides[1][::-1]
    snapped = [(snap(x), snap(y)) for x, y in poly]
    for (x, y), (sx, sy) in zip(poly, snapped):
        if abs(x - sx) > 1e-4 or abs(y - sy) > 1e-4:
            raise CoilError(f"lg: a corner at ({x:.4f}, {y:.4f}) is off the 5 nm grid")
    return snapped


def draw_winding(cell, segments, vias):
    """Lg's metal and vias into cell, from the segments and via groups."""
    for layer, points, widths in chains(segments):
        ext0 = widths[0] / 2 if at_via(points[0], vias) else 0.0
        ext1 = widths[-1] / 2 if at_via(points[-1], vias) else 0.0
        l, d = METAL[layer]
        cell.add(gdstk.Polygon(outline(points, widths, ext0, ext1), layer=l, datatype=d))
    for _, x, y, count in vias:
        n = math.isqrt(count)
        if n * n != count:
            raise CoilError(f"lg: {count} vias make no square array")
        x0 = x - (n * (TV2_A + TV2_B) - TV2_B) / 2
        y0 = y - (n * (TV2_A + TV2_B) - TV2_B) / 2
        for i in range(n):
            for j in range(n):
                xa, ya = x0 + i * (TV2_A + TV2_B), y0 + j * (TV2_A + TV2_B)
                rect(cell, TV2, xa, ya, xa + TV2_A, ya + TV2_A)


def lg_cell(coil, tie, segments=None, vias=None):
    """The cell nilda_lgs; segments and vias default to lg_segments()."""
    if segments is None:
        segments, vias = lg_segments(coil["w"], coil["s"], coil["d_out"], coil["turns"])
    top = gdstk.Cell("nilda_lgs")
    draw_winding(top, segments, vias)
    block = lg_block_octagon(coil["d_out"])
    for l, d in BLOCK_LAYERS:
        top.add(gdstk.Polygon(block, layer=l, datatype=d))
    first, last = segments[0], segments[-1]
    label(top, TM2, "P", first[1], first[2] + 1.0)
    label(top, TM1, "M", last[3], last[4] + 1.0)
    xs, ys = [p[0] for p in block], [p[1] for p in block]
    ring(top, tie, (min(xs), min(ys)), (max(xs), max(ys)))
    return top


# ---- small drawing helpers ----------------------------------------------------
def snap(v):
    return round(round(v / GRID) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


def ring(top, tie, lower, upper):
    """Ties along a rectangle around the box lower-upper, open at the north
    side; the south side passes LEAD below, under the leads' ends."""
    (ix0, iy0), (ix1, iy1) = lower, upper
    x0, y0 = ix0 - RING_GAP - RING_W, iy0 - LEAD - RING_GAP - RING_W
    x1, y1 = ix1 + RING_GAP + RING_W, iy1 + RING_GAP + RING_W
    w, mid = RING_W, (x0 + x1) / 2
    sides = [(x0, y0, x1, y0 + w),                       # south
             (x0, y0 + w, x0 + w, y1),                   # west
             (x1 - w, y0 + w, x1, y1),                   # east
             (x0 + w, y1 - w, mid - RING_OPEN / 2, y1),  # north, west half
             (mid + RING_OPEN / 2, y1 - w, x1 - w, y1)]  # north, east half
    for bx0, by0, bx1, by1 in sides:
        rect(top, M1, bx0, by0, bx1, by1)
        ties(top, tie, bx0, by0, bx1, by1)
    label(top, M1, "VSS", x0 + w / 2, (y0 + y1) / 2)


def ties(top, tie, x0, y0, x1, y1):
    """1 um ptap1 ties every TIE_PITCH along the longer side of the box,
    centred across it."""
    along_x = x1 - x0 >= y1 - y0
    a, end = (x0 + 0.5, x1 - 0.5) if along_x else (y0 + 0.5, y1 - 0.5)
    while a + 1.0 <= end:
        x, y = (a, (y0 + y1) / 2 - 0.5) if along_x else ((x0 + x1) / 2 - 0.5, a)
        top.add(gdstk.Reference(tie, (snap(x), snap(y))))
        a += TIE_PITCH


# ---- the inductor2 PCells -------------------------------------------------------
def um(v):
    return f"{v:g}u"


def make_pcells(coils, scratch):
    """One flat cell nilda_<coil>_winding for each inductor2 coil, from the
    kit's PCell, and the 1 um substrate tie nilda_coil_ptap."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise CoilError("PYTHON_EXE (KLayout's Python) is not set")
    if not os.environ.get("PDK_ROOT"):
        raise CoilError("PDK_ROOT (the folder that holds ihp-sg13g2) is not set")
    spec = [[f"nilda_{name}_winding", "inductor2",
             {"w": um(c["w"]), "s": um(c["s"]), "d": um(c["d"]), "nr_r": c["nr_r"]}]
            for name, c in coils.items() if c["kind"] == "inductor2"]
    spec.append(["nilda_coil_ptap", "ptap1", {"w": "1u", "l": "1u"}])
    path = os.path.join(scratch, "windings")
    with open(path + ".json", "w") as f:
        json.dump(spec, f)
    # the kit's PCell library writes fixed file names in the temporary folder
    run = subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), path + ".json",
                          path + ".gds"], env=dict(os.environ, TMPDIR=scratch),
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.isfile(path + ".gds"):
        raise CoilError(f"the kit's PCells failed:\n{run.stdout}{run.stderr}")
    return {c.name: c for c in gdstk.read_gds(path + ".gds").cells}


def boxes(cell, layer, datatype):
    return [p.bounding_box() for p in cell.polygons
            if (p.layer, p.datatype) == (layer, datatype)]


def lead_pins(winding):
    """The PCell's two lead pins: (metal, [west box, east box])."""
    for metal in (TM1, TM2):
        pins = sorted(boxes(winding, metal[0], 2), key=lambda b: b[0][0])
        if len(pins) == 2:
            return metal, pins
    raise CoilError(f"{winding.name} has no two lead pins")


def drawn_d(coil, marker_width):
    """The inner diameter that the PCell drew, from its IND marker: the
    winding's outer diameter, less one space, plus 30 um a side."""
    return marker_width - 2 * coil["nr_r"] * (coil["s"] + coil["w"] + 0.01) + 2 * coil["s"] - 60


def inductor2_cell(name, coil, winding, tie):
    top = gdstk.Cell(f"nilda_{name}")
    top.add(gdstk.Reference(winding))
    metal, pins = lead_pins(winding)
    for port, ((x0, y0), (x1, y1)) in zip(("P", "M"), pins):
        rect(top, metal, x0, y0 - LEAD, x1, y1)
        label(top, metal, port, (x0 + x1) / 2, y0 - LEAD + 1.0)
    marker = boxes(winding, *IND)
    if len(marker) != 1:
        raise CoilError(f"{winding.name} has {len(marker)} IND shapes")
    if max(b - a for a, b in zip(*marker[0])) > FILL_BLOCK_MAX:
        raise CoilError(f"{name}: the PCell's blocked area is over the {FILL_BLOCK_MAX:g} um of GFil.i")
    d = drawn_d(coil, marker[0][1][0] - marker[0][0][0])
    if abs(d - coil["d"]) > SIZE_TOL:
        # the PCell raises a d under its least (set by w, s, nr_r) to that
        # least, which is off the grid: a coil that fails the kit's DRC
        raise CoilError(f"{name}: d {coil['d']:g} is under the PCell's least for w {coil['w']:g}, "
                        f"s {coil['s']:g}, nr_r {coil['nr_r']}, which would draw d {d:.2f}")
    ring(top, tie, *marker[0])
    return top


# ---- build ----------------------------------------------------------------------
def write_cell(top, path):
    lib = gdstk.Library(top.name)
    lib.add(top, *sorted(top.dependencies(True), key=lambda c: c.name))
    lib.write_gds(path, timestamp=STAMP)


def build(coils, out):
    """Write every coil's cell; [(name, path, width, height)]."""
    os.makedirs(out, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        cells = make_pcells(coils, scratch)
    tie = cells["nilda_coil_ptap"]
    written = []
    for name, coil in coils.items():
        if coil["kind"] == "inductor2":
            top = inductor2_cell(name, coil, cells[f"nilda_{name}_winding"], tie)
        else:
            top = lg_cell(coil, tie)
            top.name = f"nilda_{name}"
        path = os.path.join(out, f"nilda_{name}.gds")
        write_cell(top, path)
        (bx0, by0), (bx1, by1) = top.bounding_box()
        written.append((name, path, bx1 - bx0, by1 - by0))
    return written


def describe(c):
    if c["kind"] == "inductor2":
        return f"inductor2 w {c['w']:g} s {c['s']:g} d {c['d']:g} nr_r {c['nr_r']}"
    return f"dual_layer w {c['w']:g} s {c['s']:g} d_out {c['d_out']:g} turns {c['turns']:g}"


# ---- the check ------------------------------------------------------------------
def read_top(path, name):
    if not os.path.isfile(path):
        raise CoilError(f"no cell at {path}")
    lib = gdstk.read_gds(path)
    tops = [c for c in lib.top_level() if c.name == name]
    if len(tops) != 1:
        raise CoilError(f"{path} has no top cell {name}")
    return tops[0]


def layer_polys(cell, layer):
    return [p for p in cell.get_polygons(depth=None) if (p.layer, p.datatype) == layer]


def area(polys):
    return sum(p.area() for p in polys)


def inside(polys, x, y):
    return any(p.contain(gdstk.Polygon([(x, y)]).points[0]) for p in polys)


def rebuilt(segments, vias):
    """Lg's metal per layer rebuilt from the segments apart from the drawing:
    one rectangle a piece, of its own width, each end carried past the joint
    by width/2 x tan(turn/2), which covers the mitred corner, or by width/2
    at a via."""
    out = {}
    for layer, points, widths in chains(segments):
        dirs = [math.atan2(q[1] - p[1], q[0] - p[0]) for p, q in zip(points, points[1:])]
        for i, ((x0, y0), (x1, y1), width) in enumerate(zip(points, points[1:], widths)):
            h = width / 2
            turn = [abs(math.remainder(dirs[i] - dirs[j], 2 * math.pi)) if 0 <= j < len(dirs) else None
                    for j in (i - 1, i + 1)]
            ext = [h * math.tan(t / 2) if t is not None else (h if at_via(p, vias) else 0.0)
                   for t, p in zip(turn, ((x0, y0), (x1, y1)))]
            ux, uy = math.cos(dirs[i]), math.sin(dirs[i])
            a = (x0 - ext[0] * ux, y0 - ext[0] * uy)
            b = (x1 + ext[1] * ux, y1 + ext[1] * uy)
            out.setdefault(layer, []).append(gdstk.Polygon(
                [(a[0] - h * uy, a[1] + h * ux), (b[0] - h * uy, b[1] + h * ux),
                 (b[0] + h * uy, b[1] - h * ux), (a[0] + h * uy, a[1] - h * ux)]))
    return out


def check_lg(name, coil, path):
    """Failures of the drawn Lg against lg_segments(); prints the figures."""
    bad = []
    top = read_top(path, f"nilda_{name}")
    segments, vias = lg_segments(coil["w"], coil["s"], coil["d_out"], coil["turns"])
    ref = rebuilt(segments, vias)
    for layer in ("TopMetal2", "TopMetal1"):
        drawn = layer_polys(top, METAL[layer])
        mine = [s for s in segments if s[0] == layer]
        pads = sum(s[5] ** 2 / 2 for s in mine for p in ((s[1], s[2]), (s[3], s[4]))
                   if at_via(p, vias))
        lw = sum(math.hypot(s[3] - s[1], s[4] - s[2]) * s[5] for s in mine) + pads
        length = sum(math.hypot(s[3] - s[1], s[4] - s[2]) for s in mine)
        if not drawn:
            print(f"  {name} {layer}: no drawn metal")
            bad.append(f"{name}: no {layer}")
            continue
        a = area(drawn)
        xor = area(gdstk.boolean(drawn, ref[layer], "xor", precision=1e-4))
        missing = sum(1 for s in mine if not all(
            inside(drawn, s[1] + f * (s[3] - s[1]), s[2] + f * (s[4] - s[2]))
            for f in (0.25, 0.5, 0.75)))
        print(f"  {name} {layer}: {len(mine)} pieces, {length:.2f} um; drawn {a:.2f} um2, "
              f"length x width {lw:.2f} um2 ({(a - lw) / lw:+.4%}), XOR with rebuilt "
              f"{xor:.5f} um2 ({xor / lw:.5%}), pieces not under metal {missing}")
        if abs(a - lw) > AREA_TOL * lw:
            bad.append(f"{name} {layer}: drawn area off length x width by {(a - lw) / lw:+.3%}")
        if xor > AREA_TOL * lw:
            bad.append(f"{name} {layer}: XOR with the rebuilt winding {xor / lw:.3%}")
        if missing:
            bad.append(f"{name} {layer}: {missing} pieces not under drawn metal")
    # the blocking layers over all the metal but the leads' ends, south of y = 0
    (bx0, _), (bx1, by1) = top.bounding_box()
    metal = gdstk.boolean(layer_polys(top, TM1) + layer_polys(top, TM2),
                          gdstk.rectangle((bx0, 0), (bx1, by1)), "and", precision=1e-4)
    for layer in BLOCK_LAYERS:
        block = layer_polys(top, layer)
        outside = area(gdstk.boolean(metal, block, "not", precision=1e-4)) if block else None
        if outside is None or outside > 0:
            bad.append(f"{name}: {layer[0]}/{layer[1]} " + ("missing" if outside is None else
                       f"leaves {outside:.1f} um2 of the winding uncovered"))
    if layer_polys(top, IND) or any(lb.text.lower().startswith("inductor")
                                    for lb in top.get_labels(depth=None)):
        bad.append(f"{name}: an IND marker or inductor text, which the kit's LVS would read as a one-turn inductor")
    drawn_vias = layer_polys(top, TV2)
    for _, x, y, count in vias:
        half = coil["w"] / 2
        here = [v for v in drawn_vias if all(abs(px - x) <= half and abs(py - y) <= half
                                             for px, py in v.points)]
        print(f"  {name} TopVia2 at ({x:.3f}, {y:.3f}): {len(here)} drawn, {count} in lg_segments")
        if len(here) != count:
            bad.append(f"{name}: {len(here)} TopVia2 at ({x:.2f}, {y:.2f}), not {count}")
    if len(drawn_vias) != sum(v[3] for v in vias):
        bad.append(f"{name}: {len(drawn_vias)} TopVia2 in all, not {sum(v[3] for v in vias)}")
    ends = {"P": (TM2, segments[0][1], segments[0][2]), "M": (TM1, segments[-1][3], segments[-1][4])}
    for port, (metal, x, y) in ends.items():
        found = [lb for lb in top.labels if lb.text == port]
        ok = (len(found) == 1 and (found[0].layer, found[0].texttype) == (metal[0], LABEL_TYPE)
              and abs(found[0].origin[0] - x) <= coil["w"] / 2
              and 0 <= found[0].origin[1] - y <= LEAD
              and inside(layer_polys(top, metal), *found[0].origin))
        print(f"  {name} {port}: " + (f"on {metal[0]}/{LABEL_TYPE} at ({found[0].origin[0]:.3f}, "
                                      f"{found[0].origin[1]:.3f}), lead end ({x:.3f}, {y:.3f})"
                                      if found else "no label"))
        if not ok:
            bad.append(f"{name}: {port} is not on its lead's metal at the lead's end")
    return bad


PCELL_TEXT = re.compile(r"width=([\d.]+)\s+space=([\d.]+)\s+diameter=([\d.]+)\s+turns=(\d+)")


def check_inductor2(name, coil, path):
    """Failures of a drawn inductor2 cell against the table: the PCell's
    parameter text, its lead width and the size of its IND marker."""
    bad = []
    top = read_top(path, f"nilda_{name}")
    texts = [lb.text for lb in top.get_labels(depth=None) if (lb.layer, lb.texttype) == TEXT]
    found = [PCELL_TEXT.search(t) for t in texts]
    found = [m for m in found if m]
    if len(found) != 1 or "inductor2" not in texts:
        print(f"  {name}: no inductor2 PCell text")
        return [f"{name}: no inductor2 PCell text"]
    w, s, d, n = (float(found[0].group(i)) for i in range(1, 5))
    marker = [p.bounding_box() for p in layer_polys(top, IND)]
    pins = [b for layer in (TM1, TM2) for b in
            (p.bounding_box() for p in layer_polys(top, (layer[0], 2)))]
    lead_w = [b[1][0] - b[0][0] for b in pins]
    got = drawn_d(coil, marker[0][1][0] - marker[0][0][0]) if len(marker) == 1 else float("nan")
    print(f"  {name}: PCell text w {w:g} s {s:g} d {d:g} nr_r {n:g}; leads {len(pins)} of "
          f"{', '.join(f'{x:.2f}' for x in lead_w)} um; d from the IND marker {got:.2f} um")
    for key, v in (("w", w), ("s", s), ("d", d), ("nr_r", n)):
        if abs(v - coil[key]) > SIZE_TOL:
            bad.append(f"{name}: {key} {v:g} in the GDS, {coil[key]:g} in the table")
    if len(pins) != 2 or any(abs(x - coil["w"]) > SIZE_TOL for x in lead_w):
        bad.append(f"{name}: leads of {lead_w} um, not two of w {coil['w']:g}")
    if not abs(got - coil["d"]) <= SIZE_TOL:
        bad.append(f"{name}: the IND marker's size gives d {got:.2f}, not {coil['d']:g}")
    for port in ("P", "M"):
        lb = [x for x in top.labels if x.text == port]
        ok = len(lb) == 1 and any(
            (lb[0].layer, lb[0].texttype) == (m[0], LABEL_TYPE) and inside(layer_polys(top, m), *lb[0].origin)
            for m in (TM1, TM2))
        if not ok:
            bad.append(f"{name}: {port} is not on a lead's metal")
    return bad


def check(coils, out):
    bad = []
    for name, coil in coils.items():
        path = os.path.join(out, f"nilda_{name}.gds")
        print(f"{path}: {describe(coil)}")
        try:
            bad += (check_lg if coil["kind"] == "dual_layer" else check_inductor2)(name, coil, path)
        except CoilError as e:
            bad.append(str(e))
    print(f"tolerance: area and XOR within {AREA_TOL:.2%} of length x width; "
          f"inductor2 sizes within {SIZE_TOL:g} um")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw or check the coil cells")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--check", action="store_true",
                        help="compare the written cells with the table; draw nothing")
    parser.add_argument("coils", nargs="*", help="default: every coil of the table")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        unknown = [c for c in args.coils if c not in table]
        if unknown:
            raise CoilError(f"{args.table} has no coil {', '.join(unknown)}")
        coils = {name: table[name] for name in (args.coils or table)}
        if args.check:
            bad = check(coils, args.out)
            for b in bad:
                print(f"DIFFERS: {b}")
            print("coil check: " + ("FAIL" if bad else "pass"))
            return 1 if bad else 0
        for name, path, w, h in build(coils, args.out):
            print(f"{path}: {describe(coils[name])}, {w:.2f} x {h:.2f} um, {w * h:.0f} um2")
    except CoilError as e:
        print(f"coils.py: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
