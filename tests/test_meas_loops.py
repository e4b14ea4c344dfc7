# ----------------------------------------------------------------------------
# test_meas_loops.py  Tian loop gain and margins on known loops
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.deck import run_ngspice, write_variant
from meas.loops import LogSweep, loop_figures, read_probe_run, tian_loop_gain, worst_margin
from meas.loops_post import NAMES as POST_NAMES, SWEEP, loops_figures


ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK  = ROOT / "bench" / "loops.sp"
NAMES = {"pm_deg", "pm1_deg", "gain1_db", "ugf1_hz", "pm3_deg", "gain3_db", "ugf3_hz",
         "pm1_pre_deg", "gain1_pre_db", "ugf1_pre_hz", "pm3_pre_deg", "gain3_pre_db", "ugf3_pre_hz"}


# known answers of T(s) = A0 / ((1 + s/p1)(1 + s/p2))

def two_pole(frequency, a0, f1, f2):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def unity_frequency(a0, f1, f2):
    # (1 + u/f1^2)(1 + u/f2^2) = a0^2 in u = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def phase_margin(a0, f1, f2):
    f = unity_frequency(a0, f1, f2)
    return 180 - math.degrees(math.atan(f / f1) + math.atan(f / f2))


# what the probe sees around a loop written as its two-port from X and G

def probe_data(frequency, y_xx, y_xg, y_gx, y_gg):
    """v(G) and i(V) of both runs; i(V) flows from G through the source to X."""
    total = y_xx + y_xg + y_gx + y_gg
    v1 = (y_xx + y_gx) / total
    i1 = -(y_xx * y_gg - y_xg * y_gx) / total
    v2 = 1 / total
    i2 = (y_xx + y_xg) / total
    return (v1, i1), (v2, i2)


def amplifier_loop(frequency, a0, f1, f2, sign=1.0):
    """Transconductor from G into X with equal output and gate-side loads, so
    the voltage injection alone reads twice the loop gain at DC."""
    g = 1 / 20e3
    s = 2j * np.pi * frequency
    gm = sign * a0 * 2 * g / (1 + s / (2 * np.pi * f1))
    c = 2 * g / (2 * np.pi * f2)
    return probe_data(frequency, g + s * c, gm, 0 * s, g * np.ones_like(s))


def write_run(path, frequency, voltage, current):
    with open(path, "w") as handle:
        for f, v, i in zip(frequency, voltage, current):
            values = [v.real, v.imag, i.real, i.imag]
            handle.write("".join(f" {f:.8e}  {value:.8e} " for value in values) + "\n")


def write_loop(folder, loop, a0, f1, f2, sign=1.0, tag=""):
    """Both injections of one loop; tag "_pre" for the PRE-high runs."""
    frequency = SWEEP.frequencies()
    (v1, i1), (v2, i2) = amplifier_loop(frequency, a0, f1, f2, sign)
    write_run(folder / f"loop{loop}{tag}_v.dat", frequency, v1, i1)
    write_run(folder / f"loop{loop}{tag}_i.dat", frequency, v2, i2)


def write_states(folder, low, high):
    """Loops 1 and 3 with PRE low and with PRE high."""
    for tag, loops in (("", low), ("_pre", high)):
        for loop, known in zip(("1", "3"), loops):
            write_loop(folder, loop, *known, tag=tag)


def figures_from(folder, loop):
    voltage_run = read_probe_run(folder / f"loop{loop}_v.dat", SWEEP)
    current_run = read_probe_run(folder / f"loop{loop}_i.dat", SWEEP)
    return loop_figures(voltage_run.frequency, tian_loop_gain(voltage_run, current_run))


LOOP_A = (1000.0, 10e3, 10e6)     # 51.9 deg
LOOP_B = (100.0, 100e3, 20e6)     # 66.2 deg
LOOP_C = (400.0, 100e3, 20e6)     # 38.9 deg
LOOP_D = (300.0, 10e3, 10e6)      # 74.1 deg


def test_two_pole_loop_gives_its_margin_and_crossing(tmp_path):
    write_loop(tmp_path, "1", *LOOP_A)
    figures = figures_from(tmp_path, "1")
    assert figures["pm_deg"] == pytest.approx(phase_margin(*LOOP_A), rel=0.01)
    assert figures["ugf_hz"] == pytest.approx(unity_frequency(*LOOP_A), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(51.8, abs=0.2)


def test_dc_gain_counts_the_load_of_the_gate_side(tmp_path):
    # equal loads: the voltage injection alone reads 66 dB, T reads 60 dB
    write_loop(tmp_path, "1", *LOOP_A)
    frequency = SWEEP.frequencies()
    expected = 20 * math.log10(abs(two_pole(frequency[0], *LOOP_A)))
    assert figures_from(tmp_path, "1")["gain_db"] == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(60.0, abs=0.05)


def test_tian_gain_is_the_two_pole_gain_at_every_point():
    frequency = SWEEP.frequencies()
    (v1, i1), (v2, i2) = amplifier_loop(frequency, *LOOP_A)
    runs = [type("Run", (), {"frequency": frequency, "voltage": v, "current": i})
            for v, i in ((v1, i1), (v2, i2))]
    gain = tian_loop_gain(*runs)
    assert np.allclose(gain, two_pole(frequency, *LOOP_A), rtol=1e-9)


def test_tian_gain_does_not_depend_on_the_probe_direction():
    rng = np.random.default_rng(7)
    y = rng.normal(size=4) + 1j * rng.normal(size=4)
    frequency = np.array([1e3])
    forward = probe_data(frequency, y[0], y[1], y[2], y[3])
    reverse = probe_data(frequency, y[3], y[2], y[1], y[0])
    gains = []
    for (v1, i1), (v2, i2) in (forward, reverse):
        runs = [type("Run", (), {"frequency": frequency, "voltage": v, "current": i})
                for v, i in ((v1, i1), (v2, i2))]
        gains.append(tian_loop_gain(*runs))
    assert gains[0] == pytest.approx(gains[1], rel=1e-12)
    assert gains[0] == pytest.approx((y[1] + y[2]) / (y[0] + y[3]), rel=1e-12)


@pytest.mark.parametrize("first, second", [(LOOP_A, LOOP_B), (LOOP_B, LOOP_A)])
def test_worst_loop_is_picked_in_either_order(tmp_path, first, second):
    write_states(tmp_path, (first, second), (LOOP_D, LOOP_D))
    figures = loops_figures(tmp_path)
    assert figures["pm1_deg"] == pytest.approx(phase_margin(*first), rel=0.01)
    assert figures["pm3_deg"] == pytest.approx(phase_margin(*second), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(phase_margin(*LOOP_A), rel=0.01)
    assert figures["pm_deg"] == min(figures["pm1_deg"], figures["pm3_deg"])


@pytest.mark.parametrize("low, high", [
    ((LOOP_A, LOOP_B), (LOOP_B, LOOP_C)),     # worst with PRE high, loop 3
    ((LOOP_C, LOOP_B), (LOOP_A, LOOP_B)),     # worst with PRE low, loop 1
])
def test_worst_is_picked_over_both_pre_states(tmp_path, low, high):
    write_states(tmp_path, low, high)
    figures = loops_figures(tmp_path)
    for tag, loops in (("", low), ("_pre", high)):
        for loop, known in zip(("1", "3"), loops):
            assert figures[f"pm{loop}{tag}_deg"] == pytest.approx(phase_margin(*known), rel=0.01)
            assert figures[f"ugf{loop}{tag}_hz"] == pytest.approx(unity_frequency(*known), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(phase_margin(*LOOP_C), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(38.9, abs=0.2)


def test_post_names_both_states():
    assert set(POST_NAMES) == NAMES


def test_worst_margin_names_the_least():
    assert worst_margin({"1": 70.0, "3": 55.0}) == ("3", 55.0)
    assert worst_margin({"1": 55.0, "3": 70.0}) == ("1", 55.0)


def test_loop_never_above_one_fails(tmp_path):
    write_loop(tmp_path, "1", 0.5, 10e3, 10e6)
    with pytest.raises(MeasurementError, match="never reaches 1"):
        figures_from(tmp_path, "1")


def test_loop_without_a_crossing_in_the_sweep_fails(tmp_path):
    write_loop(tmp_path, "1", 1000.0, 100e6, 1e12)
    with pytest.raises(MeasurementError, match="does not cross"):
        figures_from(tmp_path, "1")


def test_positive_feedback_fails(tmp_path):
    write_loop(tmp_path, "1", *LOOP_A, sign=-1.0)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        figures_from(tmp_path, "1")


def test_first_crossing_from_above_is_taken():
    frequency = SWEEP.frequencies()
    gain = two_pole(frequency, *LOOP_A)
    # a resonance at 1 GHz that lifts |T| above 1 again
    gain = gain * (1 + 5e4 * np.exp(-np.log(frequency / 1e9) ** 2 / 0.01))
    assert np.any(np.abs(gain[frequency > 5e8]) > 1)
    figures = loop_figures(frequency, gain)
    assert figures["ugf_hz"] == pytest.approx(unity_frequency(*LOOP_A), rel=0.01)


def test_log_sweep_has_the_decks_points():
    grid = LogSweep(50, 1e3, 10e9).frequencies()
    assert len(grid) == 351
    assert grid[0] == 1e3
    assert grid[-1] == pytest.approx(10e9, rel=1e-12)


# missing or garbled data

@pytest.fixture
def good_loops(tmp_path):
    write_states(tmp_path, (LOOP_A, LOOP_B), (LOOP_D, LOOP_C))
    return tmp_path


def test_cut_at_a_line_end_fails(good_loops):
    path = good_loops / "loop3_i.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:300]))
    with pytest.raises(MeasurementError, match="points"):
        loops_figures(good_loops)


def test_cut_mid_line_fails(good_loops):
    path = good_loops / "loop1_v.dat"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 17])
    with pytest.raises(MeasurementError, match="fields"):
        loops_figures(good_loops)


def test_garbled_file_fails(good_loops):
    (good_loops / "loop1_i.dat").write_text("Error: no such vector i(vt1)\n")
    with pytest.raises(MeasurementError):
        loops_figures(good_loops)


def test_nan_fails(good_loops):
    path = good_loops / "loop3_v.dat"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="NaN"):
        loops_figures(good_loops)


def test_other_sweep_fails(tmp_path):
    frequency = LogSweep(20, 1e3, 10e9).frequencies()
    (v1, i1), (v2, i2) = amplifier_loop(frequency, *LOOP_A)
    write_run(tmp_path / "loop1_v.dat", frequency, v1, i1)
    with pytest.raises(MeasurementError, match="points"):
        read_probe_run(tmp_path / "loop1_v.dat", SWEEP)


def run_post(folder):
    return subprocess.run(
        [sys.executable, "-m", "meas.loops_post"], cwd=ROOT, capture_output=True, text=True,
        timeout=60, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_fails_on_a_missing_file(good_loops):
    (good_loops / "loop3_v.dat").unlink()
    result = run_post(good_loops)
    assert result.returncode != 0
    assert "loop3_v.dat" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("name", ["loop1_pre_v.dat", "loop3_pre_i.dat"])
def test_missing_pre_high_file_fails(good_loops, name):
    (good_loops / name).unlink()
    with pytest.raises(MeasurementError, match=name):
        loops_figures(good_loops)
    result = run_post(good_loops)
    assert result.returncode != 0
    assert name in result.stderr
    assert " = " not in result.stdout


def test_post_prints_every_figure(good_loops):
    result = run_post(good_loops)
    assert result.returncode == 0, result.stderr
    names = {line.partition(" = ")[0] for line in result.stdout.splitlines()}
    assert names == NAMES


# the deck itself on two known loops

@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loops_two_pole")
    deck = write_variant(DECK, (CASES / "loops_two_pole.sp").read_text(), folder / "run.sp",
                         temp=27, vdd=1.2)
    run_ngspice(deck)
    return folder


def test_deck_reads_both_known_loops_in_both_pre_states(deck_run):
    # the case's second stages follow PRE: loop 1 A0 1000 -> 300, loop 3 100 -> 400
    figures = loops_figures(deck_run)
    for tag, loops in (("", (LOOP_A, LOOP_B)), ("_pre", (LOOP_D, LOOP_C))):
        for loop, known in zip(("1", "3"), loops):
            expected = 20 * math.log10(abs(two_pole(1e3, *known)))
            assert figures[f"gain{loop}{tag}_db"] == pytest.approx(expected, abs=0.02)
            assert figures[f"pm{loop}{tag}_deg"] == pytest.approx(phase_margin(*known), rel=0.01)
            assert figures[f"ugf{loop}{tag}_hz"] == pytest.approx(unity_frequency(*known), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(phase_margin(*LOOP_C), rel=0.01)


def test_deck_holds_no_models_or_temperature():
    text = DECK.read_text().lower()
    assert ".lib" not in text
    assert ".temp" not in text
    # only the deck's own sources are reached by @: the probes, PRE and the supply
    for own in ("@vt", "@it", "@vpre", "@vdd"):
        text = text.replace(own, "")
    assert "@" not in text
