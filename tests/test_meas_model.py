# -----------------------------------------------------------------------------
# test_meas_model.py  Model fits on records with known answers
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from meas import MeasurementError
from meas.model_fit import (amplitude_of, compression_fit, dbm, gain_error_db, iip3_dbm,
                            level_amplitudes, level_gain_db, p1db_dbm, rc_fit, two_tone_iip3)

TONE = 2.45e9
LEVEL_TIME = 10e-9
LEVELS_DBM = [-40, -34, -28, -24, -21, -18, -15, -12]


def cubic(x, a1, a3):
    return a1 * x - a3 * x ** 3


def stepped_record(a1, a3, levels_dbm=LEVELS_DBM, step=5e-12):
    """The compression deck's source and a cubic's output into a matched load."""
    time = np.arange(0.0, len(levels_dbm) * LEVEL_TIME + step / 2, step)
    index = np.minimum((time // LEVEL_TIME).astype(int), len(levels_dbm) - 1)
    open_circuit = 2.0 * amplitude_of(np.array(levels_dbm, dtype=float))[index]
    source = open_circuit * np.sin(2 * np.pi * TONE * time)
    return time, source, cubic(source / 2.0, a1, a3)


def fit_record(a1, a3, levels_dbm=LEVELS_DBM):
    time, source, output = stepped_record(a1, a3, levels_dbm)
    return level_amplitudes(time, source, output, TONE, LEVEL_TIME, len(levels_dbm), 4.9e-9)


# -----------------------------------------------------------------------------
# compression
# -----------------------------------------------------------------------------
def test_power_of_a_known_amplitude():
    assert dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert dbm(amplitude_of(-21.0)) == pytest.approx(-21.0, abs=1e-9)


def test_cubic_gives_back_a1_and_a3():
    source, output = fit_record(13.5, 500.0)
    fit = compression_fit(source, output)
    assert fit["a1"] == pytest.approx(13.5, rel=0.01)
    assert fit["a3"] == pytest.approx(500.0, rel=0.01)


def test_cubic_intercept():
    a1, a3 = 13.5, 500.0
    expected = dbm(np.sqrt(4 / 3 * a1 / a3))
    source, output = fit_record(a1, a3)
    fit = compression_fit(source, output)
    assert iip3_dbm(fit["a1"], fit["a3"]) == pytest.approx(expected, abs=0.05)


def test_cubic_p1db_sits_9_6_db_under_its_intercept():
    a1, a3 = 13.5, 2000.0
    source, output = fit_record(a1, a3)
    assert p1db_dbm(source, output) == pytest.approx(iip3_dbm(a1, a3) - 9.64, abs=0.05)


def test_weaker_cubic_has_no_p1db_in_the_levels():
    source, output = fit_record(13.5, 200.0)
    assert p1db_dbm(source, output) is None


def test_linear_record_must_fail():
    source, output = fit_record(13.5, 0.0)
    with pytest.raises(MeasurementError, match="short of"):
        compression_fit(source, output)


def test_levels_out_of_order_must_fail():
    source, output = fit_record(13.5, 500.0)
    with pytest.raises(MeasurementError, match="do not rise"):
        compression_fit(source[::-1], output[::-1])


def test_record_cut_before_its_last_level_must_fail():
    time, source, output = stepped_record(13.5, 500.0)
    keep = time < 7.5 * LEVEL_TIME
    with pytest.raises(MeasurementError, match="before its last level"):
        level_amplitudes(time[keep], source[keep], output[keep], TONE, LEVEL_TIME, 8, 4.9e-9)


def test_missing_output_tone_must_fail():
    source, output = fit_record(13.5, 500.0)
    output[3] = 0.0
    with pytest.raises(MeasurementError, match="no output tone"):
        compression_fit(source, output)


# -----------------------------------------------------------------------------
# gain against the transistors
# -----------------------------------------------------------------------------
def test_lowest_level_gain_of_a_cubic():
    # the fundamental of a1 A - a3 A^3 is a1 A - 3/4 a3 A^3: 0.0026 dB down at -40 dBm
    source, output = fit_record(12.6, 500.0)
    amplitude = amplitude_of(-40.0)
    expected = 20 * np.log10(12.6 - 0.75 * 500.0 * amplitude ** 2)
    assert level_gain_db(source, output) == pytest.approx(expected, abs=2e-4)
    assert level_gain_db(source, output, 7) < level_gain_db(source, output) - 1.0


def test_level_gain_of_no_tone_or_no_level_fails():
    source, output = fit_record(12.6, 500.0)
    with pytest.raises(MeasurementError):
        level_gain_db(source, output, 8)
    output[0] = 0.0
    with pytest.raises(MeasurementError, match="no tone"):
        level_gain_db(source, output)


@pytest.mark.parametrize("model", [[22.10, 21.70, 22.00], [22.00, 21.70, 22.10],
                                   [21.70, 22.10, 22.00]])
def test_gain_error_is_the_largest_in_any_order(model):
    # 0.3 dB under the transistors beats 0.1 dB over them, whatever its place
    assert gain_error_db(model, 22.0) == pytest.approx(0.3)


@pytest.mark.parametrize("model, expected", [([22.5, 21.8], 0.5), ([21.8, 22.5], 0.5),
                                             ([21.5, 22.2], 0.5), ([22.2, 21.5], 0.5)])
def test_gain_error_takes_either_sign(model, expected):
    assert gain_error_db(model, 22.0) == pytest.approx(expected)


def test_gain_error_of_nothing_or_nan_fails():
    with pytest.raises(MeasurementError):
        gain_error_db([], 22.0)
    with pytest.raises(MeasurementError):
        gain_error_db([22.0, float("nan")], 22.0)
    with pytest.raises(MeasurementError):
        gain_error_db([22.0], float("nan"))


# -----------------------------------------------------------------------------
# wake-up time constant
# -----------------------------------------------------------------------------
def rc_record(tau, length=800e-9, edge=20e-9, initial=50e-6, final=8.2e-3, vdd=1.2):
    time = np.arange(0.0, length, 0.1e-9)
    enable = np.where(time >= edge, vdd, 0.0)
    after = np.clip(time - edge, 0.0, None)
    current = initial + (final - initial) * (1.0 - np.exp(-after / tau))
    return time, current, enable


def test_known_rc_gives_its_tau():
    time, current, enable = rc_record(25e-9)
    fit = rc_fit(time, current, enable, 1.2)
    assert fit["tau"] == pytest.approx(25e-9, rel=0.01)
    assert fit["t_settle"] == pytest.approx(25e-9 * np.log(1 / (1 - 10 ** (-1 / 20))), rel=0.01)
    assert fit["final"] == pytest.approx(8.2e-3, rel=1e-3)
    assert fit["initial"] == pytest.approx(50e-6, rel=1e-3)


def test_rc_is_timed_from_en_edge():
    early = rc_fit(*rc_record(25e-9, edge=20e-9), 1.2)["tau"]
    late  = rc_fit(*rc_record(25e-9, edge=120e-9), 1.2)["tau"]
    assert late == pytest.approx(early, rel=0.01)


def test_falling_current_gives_its_tau_too():
    time, current, enable = rc_record(40e-9, initial=8e-3, final=2e-3)
    assert rc_fit(time, current, enable, 1.2)["tau"] == pytest.approx(40e-9, rel=0.01)


def test_rc_record_cut_short_must_fail():
    time, current, enable = rc_record(100e-9, length=250e-9)
    with pytest.raises(MeasurementError):
        rc_fit(time, current, enable, 1.2)


def test_rc_record_without_en_edge_must_fail():
    time, current, enable = rc_record(25e-9)
    with pytest.raises(MeasurementError, match="no rising edge"):
        rc_fit(time, current, np.zeros_like(enable), 1.2)


def test_rc_record_with_nan_must_fail():
    time, current, enable = rc_record(25e-9)
    current[500] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        rc_fit(time, current, enable, 1.2)


# -----------------------------------------------------------------------------
# two-tone intercept
# -----------------------------------------------------------------------------
def two_tone_record(a1, a3, power_dbm=-30.0, extra=(0.0, 0.0)):
    step = 2e-12
    time = np.arange(50e-9, 150e-9 - step / 2, step)
    amplitude = 2.0 * amplitude_of(power_dbm)
    source = amplitude * (np.sin(2 * np.pi * 2.44e9 * time) + np.sin(2 * np.pi * 2.46e9 * time))
    output = cubic(source / 2.0, a1, a3)
    output = output + extra[0] * np.sin(2 * np.pi * 2.42e9 * time) + extra[1] * np.sin(2 * np.pi * 2.48e9 * time)
    return time, source, output


def test_two_tone_intercept_of_a_cubic():
    a1, a3 = 13.5, 500.0
    time, source, output = two_tone_record(a1, a3)
    assert two_tone_iip3(time, source, output, 2.44e9, 2.46e9) == pytest.approx(iip3_dbm(a1, a3), abs=0.05)


@pytest.mark.parametrize("extra", [(1e-3, 0.0), (0.0, 1e-3)])
def test_two_tone_takes_the_worse_product(extra):
    a1, a3 = 13.5, 500.0
    time, source, output = two_tone_record(a1, a3, extra=extra)
    assert two_tone_iip3(time, source, output, 2.44e9, 2.46e9) < iip3_dbm(a1, a3) - 0.5


def test_two_tone_on_part_periods_must_fail():
    time, source, output = two_tone_record(13.5, 500.0)
    keep = time < 140.3e-9
    with pytest.raises(MeasurementError, match="not a whole number"):
        two_tone_iip3(time[keep], source[keep], output[keep], 2.44e9, 2.46e9)


def test_two_tone_swapped_frequencies_must_fail():
    time, source, output = two_tone_record(13.5, 500.0)
    with pytest.raises(MeasurementError, match="must rise"):
        two_tone_iip3(time, source, output, 2.46e9, 2.44e9)
