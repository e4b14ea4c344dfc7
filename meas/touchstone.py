# ----------------------------------------------------------------------------
# touchstone.py  Touchstone reading with strict checks
# ----------------------------------------------------------------------------

import math
import warnings
from pathlib import Path

import numpy as np

from meas import MeasurementError


UNIT_SCALE = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
FORMATS    = ("RI", "MA", "DB")
TWO_PORT   = 9


def read_option_line(line, z0):
    fields = line[1:].split("!")[0].upper().split()
    unit, parameter, form = "GHZ", "S", "MA"
    reference = None
    index = 0
    while index < len(fields):
        field = fields[index]
        if field in UNIT_SCALE:
            unit = field
        elif field in ("S", "Y", "Z", "H", "G"):
            parameter = field
        elif field in FORMATS:
            form = field
        elif field == "R" and index + 1 < len(fields):
            index += 1
            try:
                reference = float(fields[index])
            except ValueError:
                raise MeasurementError(f"option line has a bad reference: {line!r}") from None
        else:
            raise MeasurementError(f"option line has an unknown field {field!r}")
        index += 1
    if parameter != "S":
        raise MeasurementError(f"option line holds {parameter}-parameters, not S")
    if reference is None or not math.isclose(reference, z0):
        raise MeasurementError(f"option line reference is {reference}, expected {z0} ohm")
    return UNIT_SCALE[unit]


def read_rows(path, z0):
    """Numbers of every data line; the file must be whole and two-port."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    # a file cut inside a line has no final line end
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} does not end with a line end (cut mid-line)")

    scale = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("!"):
            continue
        if stripped.startswith("#"):
            if scale is not None:
                raise MeasurementError(f"{path}:{number}: a second option line")
            if rows:
                raise MeasurementError(f"{path}:{number}: option line after data")
            scale = read_option_line(stripped, z0)
            continue
        if stripped.startswith("["):
            raise MeasurementError(f"{path}:{number}: Touchstone 2 keywords are not expected")
        if scale is None:
            raise MeasurementError(f"{path}:{number}: data before any option line")
        fields = stripped.split("!")[0].split()
        if len(fields) != TWO_PORT:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {TWO_PORT}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
        rows.append(values)

    if scale is None:
        raise MeasurementError(f"{path} has no option line")
    if not rows:
        raise MeasurementError(f"{path} has no data")
    table = np.array(rows)
    table[:, 0] *= scale
    return table


def check_sweep(path, frequency, sweep):
    if len(frequency) != sweep.points:
        raise MeasurementError(f"{path}: {len(frequency)} points, the deck asked for {sweep.points}")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise strictly")
    tolerance = sweep.tolerance()
    if abs(frequency[0] - sweep.start) > tolerance:
        raise MeasurementError(f"{path}: starts at {frequency[0]:.6g} Hz, the deck asked for {sweep.start:.6g}")
    if abs(frequency[-1] - sweep.stop) > tolerance:
        raise MeasurementError(f"{path}: stops at {frequency[-1]:.6g} Hz, the deck asked for {sweep.stop:.6g}")
    if np.max(np.abs(frequency - sweep.frequencies())) > tolerance:
        raise MeasurementError(f"{path}: points are off the linear grid")


def read_network(path, sweep, z0=50.0):
    """Read a two-port file with scikit-rf after checking it against the sweep."""
    import skrf

    table = read_rows(path, z0)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is NaN or infinite")
    check_sweep(path, table[:, 0], sweep)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"scikit-rf cannot read {path}: {error}") from None

    # scikit-rf and the line check must see the same file
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    check_sweep(path, network.f, sweep)
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: scikit-rf read a NaN or infinite value")
    if not np.allclose(network.z0, z0):
        raise MeasurementError(f"{path}: reference impedance is not {z0} ohm")
    return network
