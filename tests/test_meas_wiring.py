# ----------------------------------------------------------------------------
# test_meas_wiring.py  RC against C-only figures from two sim outputs
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.wiring import read_figures, wiring_table


ROOT = Path(__file__).resolve().parent.parent

RC = """sp tt: s21_db=19.5, s11_db=-12.25, s22_db=-9.0, mu_min=1.01
row gain, met: 19.5 dB (at least 12) at tt
noise tt: nf_db=1.9
Not a sign-off. Configured netlists; runs in build/wiring/rc/spec
"""
CONLY = """noise tt: nf_db=1.45
sp tt: s21_db=23.5, s11_db=-15.0, s22_db=-10.0, mu_min=1.02
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_figures_and_difference(tmp_path):
    rc = read_figures(write(tmp_path, "rc.txt", RC))
    conly = read_figures(write(tmp_path, "c.txt", CONLY))
    rows = {name: values for name, *values in wiring_table(rc, conly)}
    assert rows["s21_db"] == pytest.approx([19.5, 23.5, -4.0])
    assert rows["s11_db"] == pytest.approx([-12.25, -15.0, 2.75])
    assert rows["nf_db"] == pytest.approx([1.9, 1.45, 0.45])
    # the other way round the differences change sign
    rows = {name: values for name, *values in wiring_table(conly, rc)}
    assert rows["s21_db"] == pytest.approx([23.5, 19.5, 4.0])
    assert rows["nf_db"] == pytest.approx([1.45, 1.9, -0.45])


def test_other_corner_is_not_taken(tmp_path):
    text = "sp ss_hot: s21_db=10, s11_db=-5\nnoise ss_hot: nf_db=3\n" + RC
    figures = read_figures(write(tmp_path, "rc.txt", text))
    assert figures[("sp", "s21_db")] == 19.5
    assert figures[("noise", "nf_db")] == 1.9
    with pytest.raises(MeasurementError, match="no sp.s21_db"):
        read_figures(write(tmp_path, "c.txt", CONLY), corner="ss_hot")


def test_missing_bench_fails(tmp_path):
    path = write(tmp_path, "rc.txt", RC.replace("noise tt: nf_db=1.9\n", ""))
    with pytest.raises(MeasurementError, match="noise.nf_db"):
        read_figures(path)


def test_missing_figure_fails(tmp_path):
    path = write(tmp_path, "rc.txt", RC.replace(" s11_db=-12.25,", ""))
    with pytest.raises(MeasurementError, match="sp.s11_db"):
        read_figures(path)


@pytest.mark.parametrize("value", ["nan", "abc", "inf"])
def test_garbled_value_fails(tmp_path, value):
    path = write(tmp_path, "rc.txt", RC.replace("nf_db=1.9", f"nf_db={value}"))
    with pytest.raises(MeasurementError, match="nf_db"):
        read_figures(path)


def test_two_lines_of_one_bench_fail(tmp_path):
    path = write(tmp_path, "rc.txt", RC + "sp tt: s21_db=18, s11_db=-11\n")
    with pytest.raises(MeasurementError, match="two lines"):
        read_figures(path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "meas.wiring", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ))


def test_prints_the_table(tmp_path):
    result = run(write(tmp_path, "rc.txt", RC), write(tmp_path, "c.txt", CONLY))
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:]}
    assert rows["s21_db"] == ["19.500", "23.500", "-4.000"]
    assert rows["nf_db"] == ["1.900", "1.450", "+0.450"]


def test_missing_file_fails(tmp_path):
    result = run(write(tmp_path, "rc.txt", RC), tmp_path / "none.txt")
    assert result.returncode != 0
    assert "none.txt" in result.stderr
    assert "s21_db" not in result.stdout


def test_named_columns_and_corner(tmp_path):
    a = write(tmp_path, "a.txt", "sp ss_hot: s21_db=20.2, s11_db=-13.8\nnoise ss_hot: nf_db=1.66\n")
    b = write(tmp_path, "b.txt", "sp ss_hot: s21_db=20.25, s11_db=-13.9\nnoise ss_hot: nf_db=1.61\n")
    result = run(a, b, "ss_hot", "with", "without")
    assert result.returncode == 0, result.stderr
    head, *lines = result.stdout.splitlines()
    assert head.split() == ["at", "ss_hot", "with", "without", "difference"]
    rows = {line.split()[0]: line.split()[1:] for line in lines}
    assert rows["nf_db"] == ["1.660", "1.610", "+0.050"]
    assert rows["s21_db"] == ["20.200", "20.250", "-0.050"]
    # one name alone is refused
    assert run(a, b, "ss_hot", "with").returncode != 0
