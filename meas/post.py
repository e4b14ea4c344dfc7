# ----------------------------------------------------------------------------
# post.py  run folder, figure printing and exit status for posts
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from meas import MeasurementError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text!r}") from None


def print_figure(name, value):
    print(f"{name} = {value:.4f}")


def main_guard(main):
    """Run a post's main; a measurement error prints one line and exits 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
