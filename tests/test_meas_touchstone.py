# ----------------------------------------------------------------------------
# test_meas_touchstone.py  strict Touchstone reading against the deck's sweep
# ----------------------------------------------------------------------------

import warnings
from pathlib import Path

import numpy as np
import pytest
import skrf

from meas import MeasurementError
from meas.sweep import Sweep
from meas.touchstone import read_network


CASES = Path(__file__).parent / "cases"
BAND  = Sweep(2.40e9, 2.48e9, 17)


def test_good_file_passes():
    network = read_network(CASES / "sp_good_band.s2p", BAND)
    assert len(network.f) == 17
    assert network.f[0] == pytest.approx(2.40e9)
    assert network.f[-1] == pytest.approx(2.48e9)
    assert abs(network.s[0, 1, 0]) == pytest.approx(6.0, rel=1e-5)


def test_scikit_rf_alone_takes_a_cut_file():
    # the hazard the strict reader exists for
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        network = skrf.Network(str(CASES / "sp_cut_line_end.s2p"))
    assert len(network.f) == 12


@pytest.mark.parametrize("name, message", [
    ("sp_cut_line_end.s2p",   "points"),
    ("sp_cut_mid_line.s2p",   "line end"),
    ("sp_no_option_line.s2p", "option line"),
    ("sp_nan.s2p",            "NaN"),
    ("sp_edges_missing.s2p",  "points"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_network(CASES / name, BAND)


def test_band_edges_missing_fails_on_start_too():
    with pytest.raises(MeasurementError, match="starts at"):
        read_network(CASES / "sp_edges_missing.s2p", Sweep(2.40e9, 2.48e9, 15))


def test_other_sweep_fails():
    with pytest.raises(MeasurementError, match="stops at"):
        read_network(CASES / "sp_good_band.s2p", Sweep(2.40e9, 2.50e9, 17))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_network(tmp_path / "absent.s2p", BAND)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("# Hz S RI R 50\n 2.4e9 0 0 0.5 0 0.5 0 0 zero\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_network(garbled, Sweep(2.4e9, 2.4e9, 1))


def test_falling_frequency_fails(tmp_path):
    lines = (CASES / "sp_good_band.s2p").read_text().splitlines()
    data = [line for line in lines if line.startswith(" ")]
    data[3], data[4] = data[4], data[3]
    swapped = tmp_path / "swapped.s2p"
    swapped.write_text("\n".join([line for line in lines if not line.startswith(" ")] + data) + "\n")
    with pytest.raises(MeasurementError, match="rise"):
        read_network(swapped, BAND)


def test_other_reference_fails(tmp_path):
    text = (CASES / "sp_good_band.s2p").read_text().replace("R 50", "R 75")
    other = tmp_path / "other.s2p"
    other.write_text(text)
    with pytest.raises(MeasurementError, match="reference"):
        read_network(other, BAND)


def test_reader_matches_file_values():
    network = read_network(CASES / "sp_good_band.s2p", BAND)
    lines = (CASES / "sp_good_band.s2p").read_text().splitlines()
    first = [float(field) for field in lines[4].split()]
    assert network.s[0, 0, 0] == pytest.approx(complex(first[1], first[2]))
    assert network.s[0, 1, 0] == pytest.approx(complex(first[3], first[4]))
    assert network.s[0, 0, 1] == pytest.approx(complex(first[5], first[6]))
    assert np.isclose(network.s[0, 1, 1], complex(first[7], first[8]))
