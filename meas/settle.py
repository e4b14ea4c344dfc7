# ----------------------------------------------------------------------------
# settle.py  settling time of bias nodes from a transient record
# ----------------------------------------------------------------------------

import numpy as np

from meas import MeasurementError
from meas.wrdata import read_wrdata


TAIL_SHARE = 0.10


def read_columns(path, count):
    """Time and `count` vectors from `wrdata`; time must rise strictly."""
    time, vectors = read_wrdata(path, count, least_rows=3)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise strictly")
    return time, vectors


def final_value(time, value):
    """Mean of the last 10% of the record; it must be flat to within 1 mV."""
    tail = time >= time[-1] - TAIL_SHARE * (time[-1] - time[0])
    if np.count_nonzero(tail) < 2:
        raise MeasurementError("record tail holds under two points")
    spread = np.ptp(value[tail])
    if spread > 1e-3:
        raise MeasurementError(f"record tail not flat: {spread * 1e3:.2f} mV")
    return float(np.mean(value[tail]))


def settle_time(time, value, start, band):
    """Time after `start` of the last exit from final +- band (0 if never out)."""
    if band <= 0:
        raise MeasurementError("settling band must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("start lies outside the record")
    final = final_value(time, value)
    outside = np.abs(value - final) > band
    after = time >= start
    indices = np.flatnonzero(outside & after)
    if indices.size == 0:
        return 0.0
    last = indices[-1]
    if last + 1 >= len(time):
        raise MeasurementError("value is outside its band at the end of the record")
    return float(time[last + 1] - start)


def value_at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError("instant lies outside the record")
    return float(np.interp(instant, time, value))


def crossing(time, value, level, rising):
    """First crossing of `level` in the given sense, interpolated."""
    above = value >= level
    if rising:
        indices = np.flatnonzero(~above[:-1] & above[1:])
    else:
        indices = np.flatnonzero(above[:-1] & ~above[1:])
    if indices.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasurementError(f"no {sense} crossing of {level:.3f} V")
    i = indices[0]
    fraction = (level - value[i]) / (value[i + 1] - value[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))
