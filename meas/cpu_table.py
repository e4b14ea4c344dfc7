# ----------------------------------------------------------------------------
# cpu_table.py  minutes of each bench run at each corner
# ----------------------------------------------------------------------------
# Usage: python3 meas/cpu_table.py build/signoff/nilda
# A run's time is from its command file (run.log.cmd of a deck, command.log.cmd
# of a command bench, written as it starts) to the last write of its log. Every
# deck and every model bench run is one ngspice thread at a time, so this is
# its CPU time while the cores are not oversubscribed; the flow bench runs on
# up to two threads. Mismatch samples are summed a corner.

import re
import sys
from collections import defaultdict
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError


SAMPLE = re.compile(r"^(.*)_sample_\d+$")


LOGS = ("run.log", "command.log")


def run_seconds(folder, log="run.log"):
    """Seconds from a run's command file to the last write of its log."""
    folder = Path(folder)
    try:
        start = (folder / f"{log}.cmd").stat().st_mtime
        end = (folder / log).stat().st_mtime
    except OSError as error:
        raise MeasurementError(f"{folder}: {error.strerror}: {error.filename}") from None
    if end < start:
        raise MeasurementError(f"{folder}: {log} is older than {log}.cmd")
    return end - start


def cpu_minutes(folder):
    """{bench: {run: (minutes, runs)}}, a corner's mismatch samples summed under 'CORNER mismatch'."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise MeasurementError(f"{spec} does not exist")
    table = defaultdict(dict)
    commands = [(path, log) for log in LOGS for path in spec.glob(f"*/*/{log}.cmd")]
    for command, log in sorted(commands):
        run = command.parent
        minutes = run_seconds(run, log) / 60.0
        sample = SAMPLE.match(run.name)
        key = sample.group(1) + " mismatch" if sample else run.name
        total, count = table[run.parent.name].get(key, (0.0, 0))
        table[run.parent.name][key] = (total + minutes, count + 1)
    if not table:
        raise MeasurementError(f"no run under {spec}")
    return table


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_table.py RUN_FOLDER")
    try:
        table = cpu_minutes(sys.argv[1])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print("== minutes of each run, one ngspice thread a run, the flow two (mismatch: all samples summed)")
    total = 0.0
    for bench in sorted(table):
        cells = []
        for run, (minutes, count) in sorted(table[bench].items()):
            label = f"{run} ({count})" if count > 1 else run
            cells.append(f"{label} {minutes:.2f}")
            total += minutes
        print(f"{bench:8s} " + ", ".join(cells))
    print(f"total    {total:.1f} run-minutes")


if __name__ == "__main__":
    main()
