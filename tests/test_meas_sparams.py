# ----------------------------------------------------------------------------
# test_meas_sparams.py  band figures, worst-of picks and mu on known two-ports
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.sparams import band_figures, edwards_sinsky_mu, stability_point, worst_high, worst_low
from meas.sweep import Sweep
from meas.touchstone import read_network


CASES = Path(__file__).parent / "cases"


def two_port(s11, s21, s12, s22):
    s = np.zeros((len(s11), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def test_mu_of_matched_pad_is_four():
    half = np.full(3, 0.5)
    zero = np.zeros(3)
    assert edwards_sinsky_mu(two_port(zero, half, half, zero)) == pytest.approx([4.0] * 3)


def test_mu_of_unilateral_amplifier():
    # S12 = 0: mu = (1 - |S11|^2) / |S22| (1 - |S11|^2), mu' = 1 / |S11|
    s = two_port([0.5], [4.0], [0.0], [0.25])
    assert edwards_sinsky_mu(s)[0] == pytest.approx(min(1 / 0.25, 1 / 0.5))


def test_mu_takes_the_lesser_side_in_both_orders():
    # mirrored two-ports swap mu and mu'
    forward = two_port([0.6], [3.0], [0.1], [0.2])
    mirror  = two_port([0.2], [0.1], [3.0], [0.6])
    assert edwards_sinsky_mu(forward)[0] == pytest.approx(edwards_sinsky_mu(mirror)[0])
    s11, s22 = 0.6, 0.2
    delta = s11 * s22 - 0.3
    mu_load   = (1 - s11 ** 2) / (abs(s22 - delta * s11) + 0.3)
    mu_source = (1 - s22 ** 2) / (abs(s11 - delta * s22) + 0.3)
    assert mu_load != pytest.approx(mu_source)
    assert edwards_sinsky_mu(forward)[0] == pytest.approx(min(mu_load, mu_source))


def test_mu_below_one_for_a_potentially_unstable_two_port():
    s = two_port([0.9], [5.0], [0.2], [0.9])
    assert edwards_sinsky_mu(s)[0] < 1.0


@pytest.mark.parametrize("values, expected", [([-20.0, -12.0, -15.0], -12.0),
                                              ([-15.0, -12.0, -20.0], -12.0),
                                              ([-9.0, -30.0], -9.0),
                                              ([-30.0, -9.0], -9.0)])
def test_worst_high_in_both_orders(values, expected):
    assert worst_high(values) == expected


@pytest.mark.parametrize("values, expected", [([1.5, 1.1, 3.0], 1.1),
                                              ([3.0, 1.1, 1.5], 1.1),
                                              ([0.9, 2.0], 0.9),
                                              ([2.0, 0.9], 0.9)])
def test_worst_low_in_both_orders(values, expected):
    assert worst_low(values) == expected


@pytest.mark.parametrize("pick", [worst_high, worst_low])
def test_worst_of_nothing_or_nan_fails(pick):
    with pytest.raises(MeasurementError):
        pick([])
    with pytest.raises(MeasurementError):
        pick([1.0, float("nan")])


@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_pick_worst_in_both_orders(order):
    s11 = np.array([0.1, 0.2, 0.4, 0.05])[::order]
    s22 = np.array([0.3, 0.1, 0.1, 0.2])[::order]
    s21 = np.array([2.0, 4.0, 8.0, 3.0])[::order]
    s = two_port(s11, s21, np.full(4, 0.01), s22)
    gain_index = 2 if order == 1 else 1
    figures = band_figures(s, gain_index)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(8.0))
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.4))
    assert figures["s22_db"] == pytest.approx(20 * np.log10(0.3))


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_is_least_over_frequency_in_both_orders(order):
    # matched reciprocal pads with |S21| = a have mu = 1 / a^2
    transmission = np.array([0.5, 0.8, 0.6, 0.9])[::order]
    zero = np.zeros(4)
    s = two_port(zero, transmission, transmission, zero)
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    assert stability_point(s, frequency)["mu_min"] == pytest.approx(1 / 0.9 ** 2)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_frequency_follows_the_least_point_in_both_orders(order):
    transmission = np.array([0.5, 0.8, 0.6, 0.9])[::order]
    frequency = np.array([1e9, 2e9, 3e9, 4e9])[::order]
    zero = np.zeros(4)
    point = stability_point(two_port(zero, transmission, transmission, zero), frequency)
    assert point["mu_min"] == pytest.approx(1 / 0.9 ** 2)
    assert point["mu_min_ghz"] == pytest.approx(4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_from_a_frequency_leaves_out_the_points_below(order):
    transmission = np.array([0.9, 0.5, 0.8, 0.6])[::order]
    frequency = np.array([0.1e9, 1e9, 2e9, 3e9])[::order]
    zero = np.zeros(4)
    point = stability_point(two_port(zero, transmission, transmission, zero), frequency, 0.5e9)
    assert point["mu_min"] == pytest.approx(1 / 0.8 ** 2)
    assert point["mu_min_ghz"] == pytest.approx(2.0)


def test_mu_min_from_above_the_sweep_fails():
    zero = np.zeros(2)
    s = two_port(zero, zero + 0.5, zero + 0.5, zero)
    with pytest.raises(MeasurementError, match="no point"):
        stability_point(s, [1e9, 2e9], 5e9)


def test_mu_min_frequency_of_another_length_fails():
    zero = np.zeros(3)
    s = two_port(zero, zero + 0.5, zero + 0.5, zero)
    with pytest.raises(MeasurementError):
        stability_point(s, [1e9, 2e9])


def test_band_figures_from_case_file():
    band = Sweep(2.40e9, 2.48e9, 17)
    network = read_network(CASES / "sp_good_band.s2p", band)
    figures = band_figures(network.s, band.index_of(2.45e9))
    # |S11| = 0.2 + 0.1 x peaks at the top edge (x = 1), |S22| = 0.25 - 0.05 x at the bottom
    assert figures["s21_db"] == pytest.approx(20 * np.log10(6.0), abs=1e-4)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert figures["s22_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)


def test_gain_point_off_the_grid_fails():
    with pytest.raises(MeasurementError, match="not a point"):
        Sweep(2.40e9, 2.48e9, 16).index_of(2.45e9)


# -----------------------------------------------------------------------------
# reactive two-port: series L with its loss, then a shunt C with its loss
# -----------------------------------------------------------------------------
REACTIVE_HZ = 2.45e9


def cascade_s(abcd, z0=50.0):
    """S of one ABCD matrix in a z0 system, by the textbook conversion."""
    (a, b), (c, d) = abcd
    denominator = a + b / z0 + c * z0 + d
    return two_port([(a + b / z0 - c * z0 - d) / denominator],
                    [2.0 / denominator],
                    [2.0 * (a * d - b * c) / denominator],
                    [(-a + b / z0 - c * z0 + d) / denominator])


def series_l_shunt_c(reverse=False):
    omega = 2 * np.pi * REACTIVE_HZ
    series = np.array([[1.0, 4.0 + 1j * omega * 3e-9], [0.0, 1.0]])
    shunt  = np.array([[1.0, 0.0], [2e-3 + 1j * omega * 1e-12, 1.0]])
    return cascade_s(shunt @ series if reverse else series @ shunt)


def largest_reflection(s11, s21, s12, s22, points=20001):
    """Largest |reflection| at port 2 over every passive termination |G| = 1 of port 1.

    That image of the unit circle is a circle, and mu is one over the reach
    of its far edge: no conjugate is taken on this route."""
    termination = np.exp(2j * np.pi * np.arange(points) / points)
    return np.max(np.abs(s22 + s12 * s21 * termination / (1 - s11 * termination)))


@pytest.mark.parametrize("reverse", [False, True])
def test_mu_of_a_lossy_reactive_two_port_by_its_reflection_circles(reverse):
    s = series_l_shunt_c(reverse)
    s11, s12, s21, s22 = s[0, 0, 0], s[0, 0, 1], s[0, 1, 0], s[0, 1, 1]
    assert abs(s11.imag) > 0.1 and abs(s21.imag) > 0.1
    mu_load   = 1 / largest_reflection(s11, s21, s12, s22)
    mu_source = 1 / largest_reflection(s22, s12, s21, s11)
    assert mu_load != pytest.approx(mu_source, abs=0.01)
    assert edwards_sinsky_mu(s)[0] == pytest.approx(min(mu_load, mu_source), abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_mu_of_a_lossy_reactive_two_port_by_hand(reverse):
    # 3 nH with 4 ohm, then 1 pF with 2 mS across it, at 2.45 GHz in 50 ohm:
    # mu 1.0907 and mu' 1.0717; without the conjugates they read 0.73 and 0.84
    assert edwards_sinsky_mu(series_l_shunt_c(reverse))[0] == pytest.approx(1.0717, abs=2e-4)
