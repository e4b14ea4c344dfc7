# -----------------------------------------------------------------------------
# test_coils_layout.py  the drawn coil cells (layout/coils.py, layout/coils.toml)
# -----------------------------------------------------------------------------
# Lg's geometry on known answers (no kit needed), then a build through the
# kit's PCells, its check, and the check against planted differences. The
# build needs PYTHON_EXE (KLayout's Python) and PDK_ROOT: without them those
# tests fail.

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coils.py"
TABLE = ROOT / "layout" / "coils.toml"

# layout/coils.py under its own name: size/coils.py is "coils" in other tests
_spec = importlib.util.spec_from_file_location("layout_coils", SCRIPT)
lc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lc)

LG = dict(w=8.0, s=5.0, d_out=220.0)


def swept_turns(segments, layer, centre):
    """Turns swept about centre by the layer's pieces after its lead,
    positive counter-clockwise."""
    pts = [(s[1], s[2]) for s in segments if s[0] == layer] + \
          [(s[3], s[4]) for s in segments if s[0] == layer][-1:]
    if layer == "TopMetal2":
        pts = pts[1:]           # from the P lead's top
    else:
        pts = pts[:-1]          # to the M lead's top
    total = 0.0
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        a0 = math.atan2(y0 - centre[1], x0 - centre[0])
        a1 = math.atan2(y1 - centre[1], x1 - centre[0])
        total += (a1 - a0 + math.pi) % (2 * math.pi) - math.pi
    return total / (2 * math.pi)


# ---- Lg's geometry: known answers -------------------------------------------------
@pytest.mark.parametrize("turns", [0.5, 1, 2.5, 3, 4.5])
def test_lg_turns_sense_and_order(turns):
    segments, vias = lc.lg_segments(turns=turns, **LG)
    centre = (0.0, LG["d_out"] / 2 + lc.MARGIN)
    # P lead, TopMetal2, then TopMetal1 and the M lead, each piece starting where the last ended
    layers = [s[0] for s in segments]
    n2 = layers.count("TopMetal2")
    assert layers == ["TopMetal2"] * n2 + ["TopMetal1"] * (len(layers) - n2)
    for a, b in zip(segments, segments[1:]):
        assert (a[3], a[4]) == (b[1], b[2])
    assert (segments[0][1], segments[0][2]) == (6.5, lc.LEAD_END)      # (w + s)/2 east
    assert (segments[-1][3], segments[-1][4]) == (-6.5, lc.LEAD_END)
    # each layer winds `turns` clockwise (negative); the lead's offset adds under 1/100
    for layer in ("TopMetal2", "TopMetal1"):
        t = swept_turns(segments, layer, centre)
        assert -turns - 0.01 < t < -turns
    # the via where TopMetal2 ends and TopMetal1 starts, on the axis
    assert vias == [("TopVia2", 0.0, segments[n2 - 1][4], 16)]
    assert (segments[n2][1], segments[n2][2]) == (0.0, segments[n2 - 1][4])


def test_lg_tracks_outer_size_and_stacking():
    segments, _ = lc.lg_segments(turns=3, **LG)
    # outer edge of the east and west flats at d_out/2; flats on a pitch of w + s
    yc = LG["d_out"] / 2 + lc.MARGIN
    flats = sorted({abs(s[1]) for s in segments
                    if s[1] == s[3] and min(s[2], s[4]) < yc < max(s[2], s[4])})
    assert flats[-1] + LG["w"] / 2 == pytest.approx(LG["d_out"] / 2, abs=1e-9)
    assert [round(b - a, 6) for a, b in zip(flats, flats[1:])] == [13.0] * (len(flats) - 1)
    assert len(flats) == 4          # floor(turns) + 1 tracks
    # TopMetal1 is TopMetal2 mirrored about x = 0: the same tracks, under it
    tm2 = {(s[1], s[2], s[3], s[4]) for s in segments if s[0] == "TopMetal2"}
    tm1 = {(-s[3], s[4], -s[1], s[2]) for s in segments if s[0] == "TopMetal1"}
    assert tm1 == tm2
    # orthogonal pieces w wide, diagonal ones less than 5 nm x sqrt(2) wider
    for s in segments:
        if s[1] == s[3] or s[2] == s[4]:
            assert s[5] == LG["w"]
        else:
            assert 0 <= s[5] - LG["w"] < 0.005 * math.sqrt(2)


def test_lg_half_turn_length():
    """One loop: P lead, then half the octagon from x = +(w+s)/2 on the south
    flat to the via on the north flat."""
    segments, _ = lc.lg_segments(turns=0.5, **LG)
    r = LG["d_out"] / 2 - LG["w"] / 2
    half_perimeter = 8 * r * (math.sqrt(2) - 1)
    lead = (lc.MARGIN + LG["w"] / 2) - lc.LEAD_END
    length = sum(math.hypot(s[3] - s[1], s[4] - s[2]) for s in segments if s[0] == "TopMetal2")
    assert length == pytest.approx(lead + half_perimeter + 6.5, rel=5e-4)


@pytest.mark.parametrize("w, count", [(2, 1), (5, 4), (8, 16), (10, 25)])
def test_lg_vias_from_tv2_rules(w, count):
    # 0.9 um vias, 1.06 um apart, 0.5 um inside: floor((w - 1 + 1.06) / 1.96) a side
    _, vias = lc.lg_segments(w=w, s=5, d_out=220, turns=1)
    assert vias[0][3] == count


@pytest.mark.parametrize("args, says", [
    (dict(w=8, s=5, d_out=220, turns=0), "turns"),
    (dict(w=8, s=5, d_out=220, turns=1.25), "turns"),
    (dict(w=1.9, s=2.5, d_out=220, turns=1), "TM2.a"),
    (dict(w=8, s=1.5, d_out=220, turns=1), "TM2.b"),
    (dict(w=8, s=2.5, d_out=220, turns=1), "TM2.bR"),
    (dict(w=5.01, s=4.995, d_out=220, turns=1), "TM2.bR"),
    (dict(w=5, s=2.5, d_out=220, turns=1), "TM2.bR"),     # its diagonals are 5.006 um wide
    (dict(w=30, s=5, d_out=300, turns=1), "Slt.c"),
    (dict(w=8, s=5, d_out=350, turns=1), "GFil.i"),
    (dict(w=8.005, s=5, d_out=220, turns=1), "grid"),
    (dict(w=8, s=5, d_out=220, turns=9), "fit"),
])
def test_lg_refuses(args, says):
    with pytest.raises(lc.CoilError, match=says):
        lc.lg_segments(**args)


@pytest.mark.parametrize("w, s", [(4.99, 2.5), (8, 5), (2, 2)])
def test_lg_takes_the_wide_space_rule_at_its_bounds(w, s):
    """TM2.bR binds above 5 um of drawn width (w 4.99 draws its diagonals
    4.992 um wide) and is met at 5 um of space."""
    assert lc.lg_diagonal_width(4.99) <= 5.0 < lc.lg_diagonal_width(5.0)
    segments, _ = lc.lg_segments(w=w, s=s, d_out=220, turns=1)
    assert segments


# ---- the table ----------------------------------------------------------------------
def garble(text, coil, key, value):
    """The table with one line of one entry replaced (value None: dropped)."""
    out, entry = [], None
    for line in text.splitlines():
        if line.startswith("["):
            entry = line.split("]")[0][1:]
        if entry == coil and line.split("=")[0].strip() == key:
            if value is None:
                continue
            line = f"{key} = {value}"
        out.append(line)
    return "\n".join(out) + "\n"


GARBLED = [("lgs", "d_out", None, "lacks d_out"),
           ("ld", "w", "-5", "must be positive"),
           ("lgs", "turns", "0", "turns"),
           ("lo", "kind", '"spiral"', "kind 'spiral'"),
           ("ls", "nr_r", "2.5", "nr_r"),
           ("lgs", "position", "[0]", "position")]


@pytest.mark.parametrize("coil, key, value, says", GARBLED)
def test_garbled_table_is_refused(tmp_path, coil, key, value, says):
    path = tmp_path / "coils.toml"
    path.write_text(garble(TABLE.read_text(), coil, key, value))
    with pytest.raises(lc.CoilError, match=says):
        lc.read_table(str(path))
    run = subprocess.run([sys.executable, str(SCRIPT), "--check", "--table", str(path),
                          "--out", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0 and says in run.stderr


def test_table_holds_the_four_coils():
    table = lc.read_table(str(TABLE))
    assert {k: v["kind"] for k, v in table.items()} == {
        "ls": "inductor2", "ld": "inductor2", "lo": "inductor2", "lgs": "dual_layer"}


# ---- built through the kit ------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    missing = [v for v in ("PYTHON_EXE", "PDK_ROOT") if not os.environ.get(v)]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not set: the coil cells need the kit's PCells")
    out = tmp_path_factory.mktemp("gds")
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out


def check(out, table=TABLE):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", "--table", str(table),
                           "--out", str(out)], capture_output=True, text=True)


def planted(built, tmp_path, segments=None, vias=None, edit=None):
    """A copy of the build with nilda_lgs redrawn from other segments or vias,
    or edited by edit(cell)."""
    out = tmp_path / "gds"
    shutil.copytree(built, out)
    lib = gdstk.read_gds(str(out / "nilda_lgs.gds"))
    tie = next(c for c in lib.cells if c.name == "nilda_coil_ptap")
    coil = lc.read_table(str(TABLE))["lgs"]
    ref_segments, ref_vias = lc.lg_segments(coil["w"], coil["s"], coil["d_out"], coil["turns"])
    top = lc.lg_cell(coil, tie, segments or ref_segments, vias or ref_vias)
    if edit:
        edit(top)
    lc.write_cell(top, str(out / "nilda_lgs.gds"))
    return out


def test_check_passes_on_fresh_build(built):
    run = check(built)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "coil check: pass" in run.stdout
    for name in ("ls", "ld", "lo", "lgs"):
        assert f"nilda_{name}.gds" in run.stdout


def test_same_bytes_each_build(built, tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for name in ("ls", "ld", "lo", "lgs"):
        assert (tmp_path / f"nilda_{name}.gds").read_bytes() == (built / f"nilda_{name}.gds").read_bytes()


def test_redrawn_unchanged_passes(built, tmp_path):
    # the planting itself changes nothing
    assert check(planted(built, tmp_path)).returncode == 0


def test_check_fails_without_one_tm1_piece(built, tmp_path):
    coil = lc.read_table(str(TABLE))["lgs"]
    segments, vias = lc.lg_segments(coil["w"], coil["s"], coil["d_out"], coil["turns"])
    tm1 = [i for i, s in enumerate(segments) if s[0] == "TopMetal1"]
    shortest = min(tm1, key=lambda i: math.hypot(segments[i][3] - segments[i][1],
                                                 segments[i][4] - segments[i][2]))
    _, x0, y0, x1, y1, w = segments[shortest]
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2

    def cut(cell):
        # a gap across the piece at its middle: its centreline leaves the metal
        gap = gdstk.rectangle((xm - w, ym - w), (xm + w, ym + w))
        layer, datatype = lc.METAL["TopMetal1"]
        metal = [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        cell.remove(*metal)
        cell.add(*gdstk.boolean(metal, gap, "not", layer=layer, datatype=datatype))

    run = check(planted(built, tmp_path, edit=cut))
    assert run.returncode == 1
    assert "lgs TopMetal1: 1 pieces not under drawn metal" in run.stdout


def test_check_fails_on_a_shrunk_via_array(built, tmp_path):
    coil = lc.read_table(str(TABLE))["lgs"]
    _, vias = lc.lg_segments(coil["w"], coil["s"], coil["d_out"], coil["turns"])
    side = math.isqrt(vias[0][3]) - 1          # one row and column fewer
    assert side >= 1
    run = check(planted(built, tmp_path, vias=[v[:3] + (side * side,) for v in vias]))
    assert run.returncode == 1
    assert f"{side * side} TopVia2" in run.stdout


def test_check_fails_without_tm1(built, tmp_path):
    def drop_tm1(cell):
        cell.filter([lc.TM1], remove=True)
    run = check(planted(built, tmp_path, edit=drop_tm1))
    assert run.returncode == 1 and "no TopMetal1" in run.stdout


def test_check_fails_with_p_off_its_lead(built, tmp_path):
    def move_p(cell):
        p = next(lb for lb in cell.labels if lb.text == "P")
        p.layer = lc.TM1[0]
    run = check(planted(built, tmp_path, edit=move_p))
    assert run.returncode == 1 and "P is not on its lead's metal" in run.stdout


def test_check_fails_when_table_and_cell_differ(built, tmp_path):
    table = tmp_path / "coils.toml"
    drawn = lc.read_table(str(TABLE))
    w = drawn["ld"]["w"]
    table.write_text(garble(TABLE.read_text(), "ld", "w", f"{w + 1:g}"))
    run = check(built, table)
    assert run.returncode == 1 and f"ld: w {w:g} in the GDS, {w + 1:g} in the table" in run.stdout
    table.write_text(garble(TABLE.read_text(), "lgs", "turns", f"{drawn['lgs']['turns'] + 0.5:g}"))
    run = check(built, table)
    assert run.returncode == 1 and "lgs TopMetal2" in run.stdout


def test_d_under_the_pcells_least_is_refused(built, tmp_path):
    table = tmp_path / "coils.toml"
    table.write_text(garble(TABLE.read_text(), "ls", "d", "60"))
    run = subprocess.run([sys.executable, str(SCRIPT), "--table", str(table), "--out",
                          str(tmp_path / "gds"), "ls"], capture_output=True, text=True)
    assert run.returncode != 0 and "under the PCell's least" in run.stderr


def test_check_fails_without_a_blocking_layer(built, tmp_path):
    def drop_pwell_block(cell):
        cell.filter([(46, 21)], remove=True)
    run = check(planted(built, tmp_path, edit=drop_pwell_block))
    assert run.returncode == 1 and "lgs: 46/21 missing" in run.stdout


def test_check_fails_with_an_ind_marker(built, tmp_path):
    def add_ind(cell):
        cell.add(gdstk.rectangle((-100, 40), (100, 240), layer=lc.IND[0], datatype=lc.IND[1]))
    run = check(planted(built, tmp_path, edit=add_ind))
    assert run.returncode == 1 and "IND marker" in run.stdout
