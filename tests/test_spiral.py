# -----------------------------------------------------------------------------
# test_spiral.py  scaled spiral pi model against the specification
# -----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "size"))
import coils  # noqa: E402

SPIRAL = ROOT / "netlist" / "nilda_spiral.sp"
FREQUENCY = 2.45e9
SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6"}

# elements of the specification's coil at k = 1, with their nodes
REFERENCE = {
    "ls":    (("p1", "m"),   3.7e-9),
    "rs":    (("m", "p2"),   12.7),
    "cox1":  (("p1", "n1"),  150e-15),
    "rsub1": (("n1", "sub"), 3.6e3),
    "csub1": (("n1", "sub"), 34e-15),
    "cox2":  (("p2", "n2"),  150e-15),
    "rsub2": (("n2", "sub"), 3.6e3),
    "csub2": (("n2", "sub"), 34e-15),
}


def evaluate(expression, k):
    text = expression.strip().lower().strip("{}'")
    text = re.sub(r"(\d+(?:\.\d+)?)(meg|[fpnumk])(?![a-z])",
                  lambda match: match.group(1) + SUFFIX[match.group(2)], text)
    if not re.fullmatch(r"[0-9e.+\-*/() k]+", text):
        raise ValueError(f"unexpected expression {expression}")
    return eval(text, {"__builtins__": {}}, {"k": k})


def elements(k, path=SPIRAL):
    found = {}
    inside = False
    for line in Path(path).read_text().lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and fields[1] == "nilda_spiral":
            assert fields[2:5] == ["p1", "p2", "sub"]
            assert fields[5] == "k=1"
            inside = True
            continue
        if fields[0] == ".ends":
            inside = False
            continue
        if inside:
            if len(fields) != 4:
                raise ValueError(f"unparsed line in the spiral subcircuit: {line}")
            found[fields[0]] = ((fields[1], fields[2]), evaluate(fields[3], k))
    return found


def test_reference_coil_elements():
    found = elements(1.0)
    assert set(found) == set(REFERENCE)
    for name, (nodes, value) in REFERENCE.items():
        assert found[name][0] == nodes, name
        assert found[name][1] == pytest.approx(value, rel=1e-9), name


def test_scaling_law():
    omega = 2 * math.pi * FREQUENCY
    for k in (0.12, 0.3, 1.0, 1.5, 2.0):
        found = elements(k)
        assert found["ls"][1] == pytest.approx(k * 3.7e-9, rel=1e-9)
        assert found["rsub1"][1] == pytest.approx(3.6e3 / k, rel=1e-9)
        assert found["csub2"][1] == pytest.approx(k * 34e-15, rel=1e-9)
        assert omega * found["ls"][1] / found["rs"][1] == pytest.approx(4.48, abs=0.005)


def test_one_port_q_from_ngspice(tmp_path):
    values = (0.3, 1.0, 1.5, 2.0)
    expected = (4.45, 4.16, 3.80, 3.35)
    rows = coils.spice_rows(values, tmp_path)
    for k, q, row in zip(values, expected, rows):
        assert row["q"] == pytest.approx(q, abs=0.02), k


def test_self_resonance_and_closed_form(tmp_path):
    values = (0.15, 0.5, 1.0, 2.0)
    rows = coils.spice_rows(values, tmp_path)
    for k, row in zip(values, rows):
        assert row["srf_ghz"] == pytest.approx(15.7 / k, rel=0.02), k
        closed = coils.closed_row(k)
        for key in ("q", "leff_nh", "rp_ohm", "srf_ghz"):
            assert row[key] == pytest.approx(closed[key], rel=1e-3), (k, key)


def test_closed_form_k1_by_hand():
    # series 12.7 + j w 3.7n in parallel with 150 fF into 3.6 kohm || 34 fF
    omega = 2 * math.pi * FREQUENCY
    series = 1 / complex(12.7, omega * 3.7e-9)
    substrate = 1 / complex(1 / 3.6e3, omega * 34e-15)
    shunt = 1 / (1 / complex(0, omega * 150e-15) + substrate)
    y11 = complex(coils.one_port_y(1.0, FREQUENCY))
    assert y11 == pytest.approx(series + shunt, rel=1e-12)
    figures = coils.figures(1.0, y11)
    assert figures["q"] == pytest.approx(4.16, abs=0.01)
    assert figures["leff_nh"] > 3.7


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        coils.spice_rows((1.0,), tmp_path, netlist=tmp_path / "missing.sp")


def test_bad_scale_fails():
    with pytest.raises(ValueError):
        coils.one_port_y(0.0, FREQUENCY)
