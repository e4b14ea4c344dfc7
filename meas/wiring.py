# ----------------------------------------------------------------------------
# wiring.py  the wiring resistance's cost: RC against C-only extraction
# ----------------------------------------------------------------------------
# Usage: python3 -m meas.wiring RC.txt CONLY.txt [CORNER [NAME_A NAME_B]]
# Each file is what `signoff sim CONFIG sp noise --corner CORNER` printed; a
# bench's figures stand on one line, "BENCH CORNER: name=value, name=value".
# Prints S21, worst in-band S11 and NF of both and the first minus the second;
# the columns are named RC and C only unless two names are given (make pre-nf
# compares the macro with and without its precharge path this way).

import math
import re
import sys
from pathlib import Path

from meas import MeasurementError
from meas.post import main_guard


FIGURES = (("sp", "s21_db"), ("sp", "s11_db"), ("noise", "nf_db"))
LINE = re.compile(r"^(\w+) (\w+): (.+)$")


def read_figures(path, corner="tt"):
    """{(bench, name): value} of the benches' lines at one corner."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    seen = set()
    for line in lines:
        match = LINE.match(line.strip())
        if not match or match.group(2) != corner:
            continue
        bench = match.group(1)
        if bench in seen:
            raise MeasurementError(f"{path}: two lines for {bench} at {corner}")
        seen.add(bench)
        for item in match.group(3).split(","):
            name, equals, text = item.strip().partition("=")
            if not equals:
                continue
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}: {bench} {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {bench} {name} is {text}")
            figures[(bench, name)] = value
    missing = [f"{bench}.{name}" for bench, name in FIGURES if (bench, name) not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} at {corner}")
    return {key: figures[key] for key in FIGURES}


def wiring_table(rc, conly):
    """Rows (name, RC, C-only, RC minus C-only)."""
    return [(name, rc[(bench, name)], conly[(bench, name)],
             rc[(bench, name)] - conly[(bench, name)]) for bench, name in FIGURES]


def main():
    if len(sys.argv) not in (3, 4, 6):
        raise MeasurementError("usage: python3 -m meas.wiring RC.txt CONLY.txt [CORNER [NAME_A NAME_B]]")
    corner = sys.argv[3] if len(sys.argv) >= 4 else "tt"
    first, second = sys.argv[4:6] if len(sys.argv) == 6 else ("RC", "C only")
    rc = read_figures(sys.argv[1], corner)
    conly = read_figures(sys.argv[2], corner)
    width = max(9, len(first), len(second))
    print(f"{'at ' + corner:10} {first:>{width}} {second:>{width}} {'difference':>{width}}")
    for name, with_r, without_r, difference in wiring_table(rc, conly):
        print(f"{name:10} {with_r:{width}.3f} {without_r:{width}.3f} {difference:+{width}.3f}")


if __name__ == "__main__":
    main_guard(main)
