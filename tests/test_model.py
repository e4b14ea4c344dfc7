# -----------------------------------------------------------------------------
# test_model.py  Verilog-A model and the model bench's decks
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from meas import MeasurementError
from meas.deck import swap_dut
from meas.wrdata import read_wrdata
from model import bench
from model.sequencer_bench import ready_after_gain

TT_HEADER = """* tt for the model's tests
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param vddd=1.2
"""


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    folder = bench.prepare(tmp_path_factory.mktemp("model"))
    bench.compile_model(folder)
    (folder / "header.spice").write_text(TT_HEADER)
    return folder


def run_model(folder, deck, **parameters):
    card = {"gain_db": 20.0, "a3": 300.0, "nf_db": 3.0, "tau": 30e-9, "idd_on": 8e-3, "idd_pd": 10e-9}
    card.update(parameters)
    bench.write_model_card(folder, card)
    bench.simulate(deck, folder, folder / "header.spice", 300, model=True)


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def test_top_cell_drops_the_schematic_core(tmp_path):
    text = bench.top_cell(tmp_path).read_text()
    assert "nilda_core.sp" not in text
    assert f".include {bench.ROOT / 'netlist/nilda_spiral.sp'}" in text
    assert ".subckt nilda VDD VSS RFIN RFOUT IREF EN PRE" in text


def test_transistor_deck_takes_header_and_extracted_core(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    lines = bench.write_deck("compression.sp", tmp_path, header, netlist=netlist).read_text().splitlines()
    assert lines[0].startswith("NILDA")
    assert lines[1] == f".include {header}"
    assert f".include {netlist}" in lines
    assert ".include ../netlist/nilda.sp" not in lines
    assert f".include {bench.BENCH / 'board.inc'}" in lines


def test_model_deck_has_no_transistors(tmp_path):
    text = bench.write_deck("sp.sp", tmp_path, tmp_path / "header.spice", model=True).read_text()
    assert "Xdut" not in text and "nilda_lg" not in text
    assert "Nnilda" in text and "pre_osdi nilda.osdi" in text


def test_deck_without_dut_block_must_fail():
    with pytest.raises(MeasurementError, match="dut begin"):
        swap_dut("title\nVdd vdd 0 1.2\n.end\n", "Nnilda in out vdd vdd 0 nilda_model")


# -----------------------------------------------------------------------------
# model against its own parameters
# -----------------------------------------------------------------------------
def test_model_s21_and_nf_are_its_parameters(model_folder):
    from meas.noise import nf_at
    from meas.sparams import band_figures
    from meas.touchstone import read_network

    run_model(model_folder, "sp.sp", gain_db=20.0)
    run_model(model_folder, "noise.sp", nf_db=3.0)
    band = read_network(model_folder / "band.s2p", bench.BAND)
    figures = band_figures(band.s, bench.BAND.index_of(bench.GAIN_POINT))
    assert figures["s21_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["s11_db"] < -40
    assert nf_at(model_folder / "noise.dat", bench.NOISE_SWEEP, bench.NOISE_POINT) == pytest.approx(3.0, abs=0.01)


def test_model_wakes_at_its_rc(model_folder):
    from meas.wake import measure_wake_file

    run_model(model_folder, "model_wake.sp", gain_db=20.0, tau=30e-9)
    wake = measure_wake_file(model_folder / "wake.dat", 1.2)
    assert wake.gain_db == pytest.approx(20.0, abs=0.02)
    assert wake.t_wake_ns == pytest.approx(2.216 * 30.0, rel=0.05)


def test_model_two_tone_intercept_is_its_cubic(model_folder):
    from meas.model_fit import iip3_dbm, two_tone_iip3

    run_model(model_folder, "twotone.sp", gain_db=20.0, a3=300.0)
    time, (source, output) = read_wrdata(model_folder / "twotone.dat", 2, least_rows=1000)
    whole = time < time[-1] - 0.5 * (time[1] - time[0])
    measured = two_tone_iip3(time[whole], source[whole], output[whole], bench.LOW_TONE, bench.HIGH_TONE)
    assert measured == pytest.approx(iip3_dbm(10.0, 300.0), abs=0.1)


def test_model_clamps_past_its_peak(model_folder):
    """The -15 dBm level drives x past the cubic's peak: the output must stop at 2/3 a1 x_peak."""
    run_model(model_folder, "compression.sp", gain_db=20.0, a3=3000.0)
    time, (source, output) = read_wrdata(model_folder / "compression.dat", 2, least_rows=1000)
    peak = 2.0 / 3.0 * 10.0 * np.sqrt(10.0 / (3 * 3000.0))
    assert np.max(np.abs(output)) == pytest.approx(peak, rel=0.01)


def test_negative_power_down_current_must_fail():
    measured = {"s21_db": 22.0, "nf_db": 1.5, "compression": {"a1": 12.6, "a3": 1000.0},
                "rc": {"tau": 25e-9, "initial": -2e-4, "final": 8e-3}}
    with pytest.raises(MeasurementError, match="below zero"):
        bench.model_parameters(measured)
    measured["rc"]["initial"] = 1e-8
    assert bench.model_parameters(measured)["idd_pd"] == pytest.approx(1e-8)


# -----------------------------------------------------------------------------
# READY against the fitted model's gain
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("tau, ready_in_time", [(30e-9, True), (600e-9, False)])
def test_ready_is_judged_on_the_card_it_is_given(model_folder, tmp_path, tau, ready_in_time):
    # READY comes 40 clocks, 1 us, after EN: a macro whose gain takes 2.2 tau
    # of 1.3 us to settle must fail the check
    bench.write_model_card(model_folder, {"gain_db": 20.0, "a3": 300.0, "nf_db": 3.0, "tau": tau,
                                          "idd_on": 8e-3, "idd_pd": 10e-9})
    ready = ready_after_gain(tmp_path / "sequencer", model_folder / "nilda.osdi",
                             model_folder / "nilda_model.inc", model_folder / "header.spice", 1.2)
    assert ready["checks"] > 10
    if ready_in_time:
        assert ready["failures"] == []
        assert ready["t_wake_ns"] == pytest.approx(2.216 * 30.0, rel=0.1)
        assert 900.0 < ready["margin_ns"] < 1000.0
    else:
        assert ready["failures"]
        assert ready.get("margin_ns", -1.0) < 0
