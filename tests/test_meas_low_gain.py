# -----------------------------------------------------------------------------
# test_meas_low_gain.py  the low-gain benches' posts on records with known answers
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.low_compression_post import LEVELS_DBM, compression_figures
from meas.low_sp_post import low_sp_figures
from meas.model_fit import amplitude_of, dbm, iip3_dbm

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from sp_cases import HEADER  # noqa: E402

TONE = 2.45e9
LEVEL_TIME = 30e-9


# -----------------------------------------------------------------------------
# S-parameters: the step from the normal mode, and mu
# -----------------------------------------------------------------------------
def flat_network(frequencies, s21, s11=0.2, s12=0.01, s22=0.2):
    """A two-port with the same S-parameters at every point, in wrs2p's layout."""
    lines = []
    for frequency in frequencies:
        values = [frequency]
        for s in (s11, s21, s12, s22):
            values += [complex(s).real, complex(s).imag]
        lines.append(" " + "   ".join(f"{value:.6e}" for value in values) + "  ")
    return HEADER + lines


def write_run(folder, low=1.5, normal=10.0, wide_points=991):
    band = np.linspace(2.40e9, 2.48e9, 17)
    (folder / "band.s2p").write_text("\n".join(flat_network(band, low)) + "\n")
    (folder / "band_normal.s2p").write_text("\n".join(flat_network(band, normal)) + "\n")
    wide = np.linspace(0.1e9, 10e9, wide_points)
    (folder / "wide.s2p").write_text("\n".join(flat_network(wide, low)) + "\n")
    return folder


def test_step_is_normal_less_low(tmp_path):
    figures = low_sp_figures(write_run(tmp_path))
    assert figures["s21_db"] == pytest.approx(20 * np.log10(1.5), abs=1e-4)
    assert figures["normal_s21_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["step_db"] == pytest.approx(20.0 - 20 * np.log10(1.5), abs=1e-4)


def test_swapped_modes_give_a_negative_step(tmp_path):
    figures = low_sp_figures(write_run(tmp_path, low=10.0, normal=1.5))
    assert figures["step_db"] == pytest.approx(20 * np.log10(1.5) - 20.0, abs=1e-4)


def test_mu_of_a_known_two_port(tmp_path):
    # s11 = s22 = 0.2, s12 = 0.01, s21 = 1.5: mu = 0.96 / (0.195 + 0.015)
    figures = low_sp_figures(write_run(tmp_path))
    assert figures["mu_min"] == pytest.approx(0.96 / 0.21, rel=1e-4)


def test_missing_normal_band_must_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "band_normal.s2p").unlink()
    with pytest.raises(MeasurementError):
        low_sp_figures(tmp_path)


def test_wide_sweep_of_another_step_must_fail(tmp_path):
    with pytest.raises(MeasurementError):
        low_sp_figures(write_run(tmp_path, wide_points=1981))


# -----------------------------------------------------------------------------
# compression: a cubic through the deck's eight levels
# -----------------------------------------------------------------------------
def stepped_record(a1, a3, levels_dbm=LEVELS_DBM, step=5e-12, end=None):
    end = len(levels_dbm) * LEVEL_TIME if end is None else end
    time = np.arange(0.0, end + step / 2, step)
    index = np.minimum((time // LEVEL_TIME).astype(int), len(levels_dbm) - 1)
    open_circuit = 2.0 * amplitude_of(np.array(levels_dbm, dtype=float))[index]
    source = open_circuit * np.sin(2 * np.pi * TONE * time)
    x = source / 2.0
    return time, source, a1 * x - a3 * x ** 3


def test_cubic_p1db_and_compression_at_minus_10_dbm():
    # a cubic whose intercept is +2 dBm: P1dB 9.64 dB below it, and at
    # -10 dBm a compression of 3/4 a3/a1 A^2
    a1 = 1.6
    a3 = 4.0 / 3.0 * a1 / amplitude_of(2.0) ** 2
    figures = compression_figures(*stepped_record(a1, a3))
    # the gain at the lowest level, -20 dBm, already 0.06 dB compressed
    lowest = a1 - 0.75 * a3 * amplitude_of(LEVELS_DBM[0]) ** 2
    assert figures["gain_db"] == pytest.approx(20 * np.log10(lowest), abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(iip3_dbm(a1, a3) - 9.64, abs=0.1)
    expected = -20 * np.log10(1 - 0.75 * a3 / a1 * amplitude_of(-10.0) ** 2)
    assert figures["compression_at_m10_db"] == pytest.approx(expected, abs=0.02)


def test_a_stronger_cubic_compresses_earlier():
    a1 = 1.6
    weak = compression_figures(*stepped_record(a1, 4.0 / 3.0 * a1 / amplitude_of(2.0) ** 2))
    strong = compression_figures(*stepped_record(a1, 4.0 / 3.0 * a1 / amplitude_of(-1.0) ** 2))
    assert strong["p1db_dbm"] == pytest.approx(weak["p1db_dbm"] - 3.0, abs=0.1)


def test_linear_record_has_no_p1db_and_must_fail():
    with pytest.raises(MeasurementError):
        compression_figures(*stepped_record(1.6, 0.0))


def test_record_of_other_levels_must_fail():
    # the normal mode's deck levels read through the low-gain post
    levels = (-40.0, -34.0, -28.0, -24.0, -21.0, -18.0, -15.0, -12.0)
    with pytest.raises(MeasurementError):
        compression_figures(*stepped_record(1.6, 50.0, levels_dbm=levels))


def test_record_cut_before_its_last_level_must_fail():
    with pytest.raises(MeasurementError):
        compression_figures(*stepped_record(1.6, 50.0, end=4.5 * LEVEL_TIME))


def test_level_power_reads_back():
    assert dbm(amplitude_of(-10.0)) == pytest.approx(-10.0, abs=1e-9)


# -----------------------------------------------------------------------------
# wake with LOWGAIN high and the two mode changes
# -----------------------------------------------------------------------------
from meas.low_wake_post import low_wake_figures  # noqa: E402

STEP = 10e-12
T_EN, T_FALL, T_RISE, T_END = 80e-9, 525e-9, 745e-9, 965e-9
LOW, HIGH = 1.5, 12.0            # output amplitude over half the source's
TAU_WAKE, TAU_DOWN, TAU_UP = 10e-9, 5e-9, 3e-9
VDD, VDDD = 1.2, 1.1


def mode_record(g1_bumps=(0.005, 0.0), g3_bumps=(0.0, 0.012), lowgain=None):
    time = np.arange(0.0, T_END + STEP / 2, STEP)
    gain = np.zeros_like(time)
    wake = (time >= T_EN) & (time < T_FALL)
    gain[wake] = LOW * (1 - np.exp(-(time[wake] - T_EN) / TAU_WAKE))
    down = (time >= T_FALL) & (time < T_RISE)
    gain[down] = HIGH + (LOW - HIGH) * np.exp(-(time[down] - T_FALL) / TAU_DOWN)
    up = time >= T_RISE
    gain[up] = LOW + (HIGH - LOW) * np.exp(-(time[up] - T_RISE) / TAU_UP)
    source = 0.063 * np.sin(2 * np.pi * TONE * time)
    output = gain * source / 2.0
    enable = np.where(time >= T_EN, VDD, 0.0)
    if lowgain is None:
        lowgain = np.where((time >= T_FALL) & (time < T_RISE), 0.0, VDDD)

    def bumped(level, bumps):
        gate = np.full_like(time, level)
        for size, t in zip(bumps, (T_FALL, T_RISE)):
            after = time >= t
            gate[after] += size * np.exp(-(time[after] - t) / 20e-9)
        return gate

    gates = [bumped(0.60, g1_bumps), bumped(0.40, g3_bumps), bumped(0.60, (0, 0)), bumped(0.40, (0, 0))]
    return time, enable, source, output, lowgain, gates


def test_mode_change_times_and_gains():
    figures = low_wake_figures(*mode_record(), VDD, VDDD)
    band = 10 ** (-1 / 20)
    assert figures["wake_gain_db"] == pytest.approx(20 * np.log10(LOW), abs=0.01)
    assert figures["down_gain_db"] == pytest.approx(20 * np.log10(HIGH), abs=0.01)
    assert figures["wake_ns"] == pytest.approx(1e9 * TAU_WAKE * np.log(1 / (1 - band)), abs=2.5)
    down = 1e9 * TAU_DOWN * np.log((HIGH - LOW) / ((1 - band) * HIGH))
    assert figures["down_ns"] == pytest.approx(down, abs=2.5)
    up = 1e9 * TAU_UP * np.log((HIGH - LOW) / ((1 / band - 1) * LOW))
    assert figures["up_ns"] == pytest.approx(up, abs=2.5)


def test_gate_peak_is_the_worse_change_in_either_order():
    figures = low_wake_figures(*mode_record(), VDD, VDDD)
    assert figures["g1_peak_mv"] == pytest.approx(5.0, abs=0.3)
    assert figures["g3_peak_mv"] == pytest.approx(12.0, abs=0.5)
    assert figures["vg1_peak_mv"] == pytest.approx(0.0, abs=0.01)
    # the bumps decay with 20 ns, so the levels 120 to 220 ns on are back
    assert figures["g1_level_mv"] == pytest.approx(0.0, abs=0.01)


def test_gate_level_step_in_either_order():
    # a lasting shift of 4 mV at the fall on G1 and of 7 mV at the rise on G3
    time, enable, source, output, lowgain, gates = mode_record(g1_bumps=(0, 0), g3_bumps=(0, 0))
    gates[0] = gates[0] + np.where(time >= T_FALL, 0.004, 0.0)
    gates[1] = gates[1] + np.where(time >= T_RISE, 0.007, 0.0)
    figures = low_wake_figures(time, enable, source, output, lowgain, gates, VDD, VDDD)
    assert figures["g1_level_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["g3_level_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["vg3_level_mv"] == pytest.approx(0.0, abs=0.01)


def test_lowgain_that_changes_twice_more_must_fail():
    time, *_ = mode_record()
    lowgain = np.where(((time >= T_FALL) & (time < T_RISE)) | ((time > 850e-9) & (time < 860e-9)), 0.0, VDDD)
    with pytest.raises(MeasurementError):
        low_wake_figures(*mode_record(lowgain=lowgain), VDD, VDDD)


def test_lowgain_low_at_the_start_must_fail():
    time, *_ = mode_record()
    lowgain = np.where(time < T_RISE, 0.0, VDDD)
    with pytest.raises(MeasurementError):
        low_wake_figures(*mode_record(lowgain=lowgain), VDD, VDDD)
