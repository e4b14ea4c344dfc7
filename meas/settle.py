# ----------------------------------------------------------------------------
# settle.py  settling time of bias nodes from a transient record
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from meas import MeasurementError


TAIL_SHARE = 0.02


def read_columns(path, count):
    """Time and `count` vectors from `wrdata` (a time column before each)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 * count:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds {len(rows)} lines")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is NaN or infinite")
    time = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(time, table[:, column]):
            raise MeasurementError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise strictly")
    return time, [table[:, column + 1] for column in range(0, 2 * count, 2)]


def final_value(time, value):
    """Mean of the last 2% of the record; it must be flat to within 1 mV."""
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
