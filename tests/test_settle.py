# ----------------------------------------------------------------------------
# test_settle.py  bias settling measurement on known records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.bias_post import bias_figures
from meas.settle import crossing, final_value, read_columns, settle_time


TAU = 20e-9


def rc_record(start=100e-9, stop=1.6e-6, step=0.1e-9, final=0.6, rising=True):
    time = np.arange(0.0, stop, step)
    shape = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / TAU))
    value = final * shape if rising else final * (1.0 - shape)
    return time, value


def test_rc_settles_at_its_known_time():
    time, value = rc_record()
    expected = TAU * math.log(0.6 / 2e-3)
    assert settle_time(time, value, 100e-9, 2e-3) == pytest.approx(expected, rel=0.01)


def test_band_of_twice_the_width_settles_earlier_by_tau_ln2():
    time, value = rc_record()
    narrow = settle_time(time, value, 100e-9, 2e-3)
    wide = settle_time(time, value, 100e-9, 4e-3)
    assert narrow - wide == pytest.approx(TAU * math.log(2), rel=0.02)


def test_falling_record_settles_like_a_rising_one():
    time, rising = rc_record()
    _, falling = rc_record(rising=False)
    assert settle_time(time, falling, 100e-9, 2e-3) == pytest.approx(
        settle_time(time, rising, 100e-9, 2e-3), rel=1e-3)


def test_last_exit_is_taken_not_the_first_entry():
    time, value = rc_record()
    bump = (time > 600e-9) & (time < 610e-9)
    value = value + np.where(bump, 0.01, 0.0)
    assert settle_time(time, value, 100e-9, 2e-3) == pytest.approx(510e-9, abs=0.2e-9)


def test_unsettled_tail_fails():
    time, value = rc_record(stop=200e-9)
    with pytest.raises(MeasurementError):
        settle_time(time, value, 100e-9, 2e-3)


def test_final_value_is_the_tail_mean():
    time, value = rc_record(final=0.45)
    assert final_value(time, value) == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("rising, expected", [(True, 100e-9), (False, 300e-9)])
def test_crossing_takes_the_asked_edge(rising, expected):
    time = np.arange(0.0, 500e-9, 1e-9)
    pulse = np.where((time >= 100e-9) & (time < 300e-9), 1.2, 0.0)
    assert crossing(time, pulse, 0.6, rising) == pytest.approx(expected, abs=1e-9)


def test_no_edge_fails():
    time = np.arange(0.0, 500e-9, 1e-9)
    with pytest.raises(MeasurementError):
        crossing(time, np.zeros_like(time), 0.6, rising=True)


def write_bias_file(path, time, columns):
    with open(path, "w") as handle:
        for i, instant in enumerate(time):
            handle.write(" ".join(f"{instant:.9e} {column[i]:.9e}" for column in columns) + "\n")


def test_bias_figures_on_a_known_record(tmp_path):
    time = np.arange(0.0, 1.0e-6, 0.5e-9)
    enable = np.where(time >= 100e-9, 1.2, 0.0)
    precharge = np.where((time >= 100e-9) & (time < 300e-9), 1.2, 0.0)
    late = np.where(time < 300e-9, 0.0, 1.0 - np.exp(-(time - 300e-9) / TAU))
    vcas = np.where(time >= 100e-9, 1.2, 0.0)
    node = 0.55 - 0.05 + 0.05 * late
    write_bias_file(tmp_path / "bias.dat", time, [enable, precharge, vcas, node, node, node, node])
    figures = bias_figures(tmp_path / "bias.dat", 1.2)
    expected = 200 + 1e9 * TAU * math.log(0.05 / 2e-3)
    assert figures["settle_vg1_ns"] == pytest.approx(expected, rel=0.01)
    assert figures["settle_vcas_ns"] == pytest.approx(0.0, abs=1.0)
    assert figures["g1_error_at_pre_mv"] == pytest.approx(-50.0, abs=0.5)


def test_garbled_or_missing_record_fails(tmp_path):
    (tmp_path / "short.dat").write_text("1e-9 0.1 1e-9\n")
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "short.dat", 2)
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "missing.dat", 2)
