# ----------------------------------------------------------------------------
# noise.py  noise figure from the noise bench's spectra
# ----------------------------------------------------------------------------

import math

import numpy as np

from meas import MeasurementError
from meas.wrdata import read_wrdata


BOLTZMANN    = 1.380649e-23
T_REFERENCE  = 290.0
R_SOURCE     = 50.0


def read_spectra(path, sweep):
    """Frequency and input-referred noise from `wrdata FILE inoise_spectrum onoise_spectrum`."""
    frequency, (inoise, _) = read_wrdata(path, 2)
    if len(frequency) != sweep.points:
        raise MeasurementError(f"{path}: {len(frequency)} points, the deck asked for {sweep.points}")
    if np.max(np.abs(frequency - sweep.frequencies())) > sweep.tolerance():
        raise MeasurementError(f"{path}: frequencies are not the deck's sweep")
    if np.any(inoise <= 0):
        raise MeasurementError(f"{path}: input noise is not positive")
    return frequency, inoise


def noise_figure_db(inoise_added):
    """NF from the input-referred noise of all but the source, in V/sqrt(Hz).

    The source resistor's own share, 4 k 290 K 50 ohm, is added here."""
    source = 4.0 * BOLTZMANN * T_REFERENCE * R_SOURCE
    return 10.0 * math.log10(1.0 + inoise_added ** 2 / source)


def nf_at(path, sweep, frequency):
    frequencies, inoise = read_spectra(path, sweep)
    return noise_figure_db(float(inoise[sweep.index_of(frequency)]))
