# ----------------------------------------------------------------------------
# wrdata.py  strict reader for ngspice wrdata files
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from meas import MeasurementError


def read_wrdata(path, count, least_rows=1):
    """Scale and `count` vectors from `wrdata FILE v1 ... vN`.

    wrdata writes the scale before each vector (2 N columns, no header); every
    line must hold them all, every value must be finite and every scale column
    must equal the first."""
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
    if len(rows) < least_rows:
        raise MeasurementError(f"{path} holds {len(rows)} lines")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is NaN or infinite")
    scale = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(scale, table[:, column]):
            raise MeasurementError(f"{path}: the scale columns differ")
    return scale, [table[:, column + 1] for column in range(0, 2 * count, 2)]
