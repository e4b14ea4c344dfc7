# ----------------------------------------------------------------------------
# cpu_table.py  run-minutes of each bench, against CI's budget
# ----------------------------------------------------------------------------
# Usage: python3 meas/cpu_table.py [--budget bench/minutes.toml] RUN_FOLDER...
#
# A run-minute is a minute of one thread. Every deck that CI runs prints its
# own CPU seconds (user and system) as `cpu_seconds = N` at its end, and the
# model bench prints its ngspice runs' CPU seconds the same way, so a run's
# figure holds however many other runs shared the cores, and whatever their
# priority. A command bench that prints no cpu_seconds (the rtl bench, the
# flow) counts by its wall time, from its command file (command.log.cmd,
# written as it starts) to the last write of its log, and is marked so. A deck
# run without the line (a deck that lost it, or a run that broke off) fails,
# and so does a run that printed it twice.
# Mismatch samples are summed a corner.
#
# With --budget, each bench's sum over its corners and samples is printed
# beside its budget, configuration by configuration (a run folder's name is
# its configuration's), then the whole against the file's total. Every bench
# that ran needs a budget and every budgeted bench must have run. A figure
# over its budget is printed as such; CI's time is not a pass or fail row,
# since it moves with the machine.

import argparse
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasurementError


SAMPLE = re.compile(r"^(.*)_sample_\d+$")
CPU    = re.compile(r"^cpu_seconds = (.*)$", re.M)
LOGS   = ("run.log", "command.log")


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


def cpu_seconds(folder, log="run.log"):
    """The CPU seconds a run printed on its one cpu_seconds line; None if it printed none."""
    path = Path(folder) / log
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{folder}: {error.strerror}: {error.filename}") from None
    found = CPU.findall(text)
    if not found:
        return None
    if len(found) > 1:
        raise MeasurementError(f"{path}: {len(found)} cpu_seconds lines, where a run prints one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: cpu_seconds is not a number: {found[0].strip()!r}") from None
    if not seconds >= 0:
        raise MeasurementError(f"{path}: cpu_seconds is negative or not finite: {found[0].strip()!r}")
    return seconds


def run_minutes(folder, log):
    """(minutes, by_wall) of one run: its printed CPU, or a command's wall time."""
    seconds = cpu_seconds(folder, log)
    if seconds is not None:
        return seconds / 60.0, False
    if log == "run.log":
        raise MeasurementError(f"{folder}: the deck printed no cpu_seconds line")
    return run_seconds(folder, log) / 60.0, True


def cpu_minutes(folder):
    """{bench: {run: (minutes, runs, by_wall)}}, a corner's mismatch samples summed under 'CORNER mismatch'."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise MeasurementError(f"{spec} does not exist")
    table = defaultdict(dict)
    commands = [(path, log) for log in LOGS for path in spec.glob(f"*/*/{log}.cmd")]
    for command, log in sorted(commands):
        run = command.parent
        minutes, by_wall = run_minutes(run, log)
        sample = SAMPLE.match(run.name)
        key = sample.group(1) + " mismatch" if sample else run.name
        total, count, wall = table[run.parent.name].get(key, (0.0, 0, False))
        table[run.parent.name][key] = (total + minutes, count + 1, wall or by_wall)
    if not table:
        raise MeasurementError(f"no run under {spec}")
    return table


def read_budget(path):
    """{'total': minutes, 'configs': {config: {bench: minutes}}, 'reserve': {name: minutes}} from a budget file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    total = data.get("total")
    if not isinstance(total, (int, float)) or total <= 0:
        raise MeasurementError(f"{path}: needs a positive total")
    configs, reserve = {}, {}
    for name, entries in data.items():
        if name == "total":
            continue
        if not isinstance(entries, dict) or not entries:
            raise MeasurementError(f"{path}: [{name}] needs bench = minutes entries")
        for bench, minutes in entries.items():
            if not isinstance(minutes, (int, float)) or isinstance(minutes, bool) or minutes <= 0:
                raise MeasurementError(f"{path}: [{name}] {bench} needs a positive number of minutes")
        if name == "reserve":
            reserve = dict(entries)
        else:
            configs[name] = dict(entries)
    planned = sum(sum(entries.values()) for entries in (*configs.values(), reserve))
    if planned > total + 1e-9:
        raise MeasurementError(f"{path}: the benches' budgets add up to {planned:g}, over the total {total:g}")
    return {"total": float(total), "configs": configs, "reserve": reserve}


def check_budget(config, table, budget):
    """{bench: (minutes over all its runs, budget)} of one configuration's run; a bench without a
    budget, or a budgeted bench that did not run, fails."""
    if config not in budget["configs"]:
        raise MeasurementError(f"the budget has no [{config}]")
    budgeted = budget["configs"][config]
    unbudgeted = sorted(set(table) - set(budgeted))
    if unbudgeted:
        raise MeasurementError(f"[{config}] has no budget for {', '.join(unbudgeted)}")
    missing = sorted(set(budgeted) - set(table))
    if missing:
        raise MeasurementError(f"[{config}] budgets {', '.join(missing)}, which did not run")
    return {bench: (sum(minutes for minutes, _, _ in runs.values()), budgeted[bench])
            for bench, runs in table.items()}


def print_table(config, table, budget=None):
    """Print one configuration's runs; return its total minutes."""
    print(f"== {config}: run-minutes of each run, one thread a run (mismatch: all samples summed;"
          " w: a command by its wall time)")
    rows = check_budget(config, table, budget) if budget else None
    total = 0.0
    for bench in sorted(table):
        cells = []
        for run, (minutes, count, wall) in sorted(table[bench].items()):
            label = f"{run} ({count})" if count > 1 else run
            cells.append(f"{label} {minutes:.2f}{' w' if wall else ''}")
            total += minutes
        line = f"{bench:8s} " + ", ".join(cells)
        if rows:
            summed, budgeted = rows[bench]
            over = "  OVER BUDGET" if summed > budgeted else ""
            line += f"  | {summed:.1f} of {budgeted:g}{over}"
        print(line)
    if budget:
        allowed = sum(budget["configs"][config].values())
        print(f"total    {total:.1f} run-minutes of {allowed:g}{'  OVER BUDGET' if total > allowed else ''}")
    else:
        print(f"total    {total:.1f} run-minutes")
    return total


def main():
    parser = argparse.ArgumentParser(description="run-minutes of each bench of signoff runs")
    parser.add_argument("--budget", help="budget file (bench/minutes.toml)")
    parser.add_argument("runs", nargs="+", help="run folders, build/signoff/NAME")
    arguments = parser.parse_args()
    try:
        budget = read_budget(arguments.budget) if arguments.budget else None
        tables = [(Path(run).name, cpu_minutes(run)) for run in arguments.runs]
        totals = [print_table(config, table, budget) for config, table in tables]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    if budget:
        spent = sum(totals)
        reserve = sum(budget["reserve"].values())
        print(f"== all {len(totals)} runs: {spent:.1f} run-minutes of the {budget['total']:g} budgeted, "
              f"{reserve:g} of it held for benches not built yet"
              f"{'  OVER BUDGET' if spent + reserve > budget['total'] else ''}")
    elif len(totals) > 1:
        print(f"== all {len(totals)} runs: {sum(totals):.1f} run-minutes")


if __name__ == "__main__":
    main()
