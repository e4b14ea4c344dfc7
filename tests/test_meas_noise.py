# ----------------------------------------------------------------------------
# test_meas_noise.py  noise deck on a pi pad, and rppd thermal noise
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.deck import run_ngspice, write_variant
from meas.noise import BOLTZMANN, noise_figure_db, nf_at, read_spectra
from meas.noise_post import NOISE_POINT, SWEEP


ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK  = ROOT / "bench" / "noise.sp"


@pytest.mark.parametrize("temp, nf_expected", [(27, 6.13), (85, 6.73), (-40, 5.33)])
def test_pad_through_noise_deck(tmp_path, temp, nf_expected):
    # a matched pad of loss L at T has F = 1 + (L - 1) T / 290 K
    deck = write_variant(DECK, (CASES / "meas_pi_pad.sp").read_text(), tmp_path / "run.sp", temp=temp, vdd=1.2)
    run_ngspice(deck)
    result = subprocess.run([sys.executable, "-m", "meas.noise_post"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    name, _, value = result.stdout.strip().partition(" = ")
    assert name == "nf_db"
    assert float(value) == pytest.approx(nf_expected, abs=0.05)
    exact = 10 * math.log10(1 + 3 * (temp + 273.15) / 290)
    assert float(value) == pytest.approx(exact, abs=0.002)


def test_noiseless_two_port_reads_zero_db():
    assert noise_figure_db(0.0) == 0.0


def test_source_share_is_the_290_kelvin_resistor():
    # added noise equal to the source's own gives 3.01 dB
    source = math.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise_figure_db(source) == pytest.approx(10 * math.log10(2), abs=1e-9)


def write_spectra(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))


def spectra_rows(frequencies, inoise):
    return [[frequency, noise, frequency, noise / 4] for frequency, noise in zip(frequencies, inoise)]


def test_nf_taken_at_the_noise_point(tmp_path):
    frequencies = SWEEP.frequencies()
    source = math.sqrt(4 * BOLTZMANN * 290 * 50)
    inoise = [source * factor for factor in (3.0, 2.0, 1.0, 2.0, 3.0)]
    write_spectra(tmp_path / "noise.dat", spectra_rows(frequencies, inoise))
    assert nf_at(tmp_path / "noise.dat", SWEEP, NOISE_POINT) == pytest.approx(10 * math.log10(2))


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "columns", "text", "frequency"])
def test_bad_spectra_fail(tmp_path, damage):
    rows = spectra_rows(SWEEP.frequencies(), [1e-9] * 5)
    path = tmp_path / "noise.dat"
    if damage == "short":
        write_spectra(path, rows[:4])
    elif damage == "nan":
        rows[2][1] = float("nan")
        write_spectra(path, rows)
    elif damage == "columns":
        write_spectra(path, [row[:2] for row in rows])
    elif damage == "text":
        path.write_text("Error: noise analysis failed\n")
    elif damage == "frequency":
        rows[2][0] = rows[2][2] = 2.452e9
        write_spectra(path, rows)
    with pytest.raises(MeasurementError):
        read_spectra(path, SWEEP)


RPPD_DECK = """rppd thermal noise in .noise
.lib cornerRES.lib res_typ
.temp {temp}
.options sparse
Iin   0  a  dc 0  ac 1
XR1   a  0  0  rppd  w=1u  l=10u
.control
set num_threads=1
noise v(a) iin lin 1 10meg 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
ac lin 1 10meg 10meg
wrdata impedance.dat v(a)
.endc
.end
"""


@pytest.mark.parametrize("temp", [27, 85])
def test_rppd_makes_thermal_noise(tmp_path, temp):
    # the node's noise is 4 k T Re(Z), Re(Z) from an ac run of the same deck
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's .spiceinit and resistor models are needed")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "rppd.sp").write_text(RPPD_DECK.format(temp=temp))
    run_ngspice(tmp_path / "rppd.sp", environment={**os.environ, "PDK": "ihp-sg13g2"})
    onoise = float((tmp_path / "noise.dat").read_text().split()[1])
    fields = (tmp_path / "impedance.dat").read_text().split()
    resistance = float(fields[1])
    assert 2000 < resistance < 4000
    assert abs(float(fields[2])) < 1e-3 * resistance
    expected = 4 * BOLTZMANN * (temp + 273.15) * resistance
    assert onoise ** 2 == pytest.approx(expected, rel=0.03)
