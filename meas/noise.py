# ----------------------------------------------------------------------------
# noise.py  noise figure from the noise bench's spectra
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from meas import MeasurementError


BOLTZMANN    = 1.380649e-23
T_REFERENCE  = 290.0
R_SOURCE     = 50.0


def read_spectra(path, sweep):
    """Frequency and input-referred noise from `wrdata FILE inoise_spectrum onoise_spectrum`."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    if not rows:
        raise MeasurementError(f"{path} has no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is NaN or infinite")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise MeasurementError(f"{path}: the two frequency columns differ")

    frequency = table[:, 0]
    if len(frequency) != sweep.points:
        raise MeasurementError(f"{path}: {len(frequency)} points, the deck asked for {sweep.points}")
    if np.max(np.abs(frequency - sweep.frequencies())) > sweep.tolerance():
        raise MeasurementError(f"{path}: frequencies are not the deck's sweep")
    if np.any(table[:, 1] <= 0):
        raise MeasurementError(f"{path}: input noise is not positive")
    return frequency, table[:, 1]


def noise_figure_db(inoise_added):
    """NF from the input-referred noise of all but the source, in V/sqrt(Hz).

    The source resistor's own share, 4 k 290 K 50 ohm, is added here."""
    source = 4.0 * BOLTZMANN * T_REFERENCE * R_SOURCE
    return 10.0 * math.log10(1.0 + inoise_added ** 2 / source)


def nf_at(path, sweep, frequency):
    frequencies, inoise = read_spectra(path, sweep)
    return noise_figure_db(float(inoise[sweep.index_of(frequency)]))
