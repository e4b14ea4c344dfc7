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


# Each node record: final value, step below final before t0 (mV), then an RC
# recovery with tau (ns). EN rises at 100 ns, PRE falls at 300 ns.
BIAS_RECORDS = {
    "a": (0.55, 50.0, 300.0, 20.0),
    "b": (0.60, 20.0, 300.0, 10.0),
    "c": (0.48, 30.0, 250.0, 15.0),
    "d": (0.52, -40.0, 300.0, 25.0),
}


def bias_record(time, final, step_mv, t0_ns, tau_ns):
    decay = np.where(time < t0_ns * 1e-9, 1.0, np.exp(-(time - t0_ns * 1e-9) / (tau_ns * 1e-9)))
    return final - 1e-3 * step_mv * decay


def bias_settle_ns(step_mv, t0_ns, tau_ns):
    return t0_ns - 100.0 + tau_ns * math.log(abs(step_mv) / 2.0)


def bias_error_mv(step_mv, t0_ns, tau_ns):
    return -step_mv * math.exp(-max(300.0 - t0_ns, 0.0) / tau_ns)


# The same four records in the node columns as listed, then in reverse order,
# so that every node sees another record and each figure must follow its node.
@pytest.mark.parametrize("order", [("a", "b", "c", "d"), ("d", "c", "b", "a")])
def test_bias_figures_on_a_known_record(tmp_path, order):
    time = np.arange(0.0, 1.0e-6, 0.5e-9)
    enable = np.where(time >= 100e-9, 1.2, 0.0)
    precharge = np.where((time >= 100e-9) & (time < 300e-9), 1.2, 0.0)
    vcas = np.where(time < 100e-9, 0.0, 1.2 * (1.0 - np.exp(-(time - 100e-9) / 1e-9)))
    records = dict(zip(["vg1", "g1", "vg3", "g3"], (BIAS_RECORDS[key] for key in order)))
    nodes = [bias_record(time, *records[name]) for name in ["vg1", "g1", "vg3", "g3"]]
    write_bias_file(tmp_path / "bias.dat", time, [enable, precharge, vcas, *nodes])
    figures = bias_figures(tmp_path / "bias.dat", 1.2)
    assert figures["settle_vcas_ns"] == pytest.approx(math.log(1.2 / 2e-3), abs=1.0)
    for name, (_, step, t0, tau) in records.items():
        assert figures[f"settle_{name}_ns"] == pytest.approx(bias_settle_ns(step, t0, tau), abs=1.0)
    for name in ["g1", "g3"]:
        _, step, t0, tau = records[name]
        assert figures[f"{name}_error_at_pre_mv"] == pytest.approx(
            bias_error_mv(step, t0, tau), abs=0.5)


def test_garbled_or_missing_record_fails(tmp_path):
    (tmp_path / "short.dat").write_text("1e-9 0.1 1e-9\n")
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "short.dat", 2)
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "missing.dat", 2)
