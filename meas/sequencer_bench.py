# ----------------------------------------------------------------------------
# sequencer_bench.py  sequencer in d_cosim around the amplifier's model
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

from meas import MeasurementError
from meas.deck import run_ngspice
from meas.post import main_guard
from meas.sequencer import check_record, pulses, ready_margin
from meas.wake import measure_wake, read_wake_data
from meas.wrdata import read_wrdata
from model.bench import compile_model, prepare


ROOT = Path(__file__).resolve().parent.parent
VDDD = 1.2

# pre_cycles and ready_cycles of each build
# The default first, then short counts, both fields at their largest, no PRE,
# READY with EN, and READY inside the PRE pulse.
DEFAULT  = (8, 40)
VARIANTS = [DEFAULT, (4, 10), (15, 63), (0, 12), (9, 0), (2, 1)]

SOURCES  = ["rtl/nilda_seq_clock_gate.sv", "rtl/nilda_seq.sv", "bench/nilda_seq_cosim.sv"]
INCLUDE  = ".include $ROOT/bench/nilda_seq.inc"
VVP_PATH = "$ROOT/build/seq/nilda_seq_cosim.vvp"

# A sequencer that d_cosim cannot load is only a warning in ngspice.
COSIM_WARNINGS = ("Unable to open", "mismatched XSPICE")


# -----------------------------------------------------------------------------
# builds
# -----------------------------------------------------------------------------
def run_tool(arguments, timeout=300):
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasurementError(f"{arguments[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{arguments[0]} ran over {timeout} s") from None
    if result.returncode != 0:
        raise MeasurementError(f"{arguments[0]} failed:\n{result.stdout}{result.stderr}")


def compile_sequencer(folder, pre_cycles, ready_cycles):
    vvp = folder / f"sequencer_{pre_cycles}_{ready_cycles}.vvp"
    run_tool(["iverilog", "-g2012", "-s", "nilda_seq_cosim",
              "-P", f"nilda_seq_cosim.PRE_CYCLES={pre_cycles}",
              "-P", f"nilda_seq_cosim.READY_CYCLES={ready_cycles}",
              "-o", str(vvp)] + [str(ROOT / source) for source in SOURCES])
    if not vvp.exists():
        raise MeasurementError(f"iverilog wrote no {vvp.name}")
    return vvp


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def write_deck(deck, folder, vvp):
    """The deck and the sequencer include in a run folder, the include pointed at one build.

    ngspice lowercases the d_cosim path, so it is relative and lowercase."""
    text    = (ROOT / "bench" / deck).read_text()
    include = (ROOT / "bench/nilda_seq.inc").read_text()
    if text.count(INCLUDE) != 1:
        raise MeasurementError(f"{deck} needs one line '{INCLUDE}'")
    if include.count(VVP_PATH) != 1:
        raise MeasurementError(f"nilda_seq.inc no longer names {VVP_PATH}")
    (folder / "nilda_seq.inc").write_text(include.replace(VVP_PATH, f"./{vvp.name}"))
    (folder / deck).write_text(text.replace(INCLUDE, ".include nilda_seq.inc"))
    return folder / deck


def simulate(deck, folder, osdi, vvp):
    prepare(folder)
    try:
        shutil.copy(osdi, folder / osdi.name)
        shutil.copy(vvp, folder / vvp.name)
    except OSError as error:
        raise MeasurementError(f"cannot prepare {folder}: {error}") from None
    for stale in ("logic.dat", "wake.dat"):
        (folder / stale).unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    output = run_ngspice(write_deck(deck, folder, vvp), timeout=300, environment=environment)
    (folder / "run.log").write_text(output)
    for warning in COSIM_WARNINGS:
        if warning in output:
            raise MeasurementError(f"d_cosim in {folder}: {warning}")


# -----------------------------------------------------------------------------
# bench
# -----------------------------------------------------------------------------
def main():
    if len(sys.argv) != 2:
        raise MeasurementError("usage: python3 -m meas.sequencer_bench WORK_DIR")
    work = Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(work)
    builds = {variant: compile_sequencer(work, *variant) for variant in VARIANTS}

    checks = 0
    failures = []
    unknowns = []

    def judge(name, folder, variant):
        nonlocal checks
        time, (clock, wake, enable, pre, ready) = read_wrdata(folder / "logic.dat", 5,
                                                              least_rows=100)
        result, spans = check_record(time, clock, wake, enable, pre, ready, VDDD, *variant)
        checks += result.count
        failures.extend(f"{name}: {message}" for message in result.failures)
        unknowns.extend(f"{name}: {message}" for message in spans)
        print(f"{name}: {result.count} checks, {len(result.failures)} failed, "
              f"{len(spans)} unknown")
        return time, enable, ready

    # counts over the schedule of requests, each build
    for variant in VARIANTS:
        folder = work / f"counts_{variant[0]}_{variant[1]}"
        simulate("sequencer_counts.sp", folder, osdi, builds[variant])
        judge(f"counts {variant[0]}/{variant[1]}", folder, variant)

    # READY against the gain, default counts
    folder = work / "gain"
    simulate("sequencer_gain.sp", folder, osdi, builds[DEFAULT])
    time, enable, ready = judge("gain 8/40", folder, DEFAULT)
    record = read_wake_data(folder / "wake.dat")
    checks += 1
    # The record ends about 100 ns after READY: a gain that has not settled
    # by then is a READY that came too early.
    try:
        wake = measure_wake(*record, VDDD)
    except MeasurementError as error:
        failures.append(f"gain 8/40: no settled gain before the record's end: {error}")
        wake = None
    if wake is not None:
        margin = ready_margin(pulses(time, enable, VDDD / 2, "EN"),
                              pulses(time, ready, VDDD / 2, "READY"), wake.t_wake_ns * 1e-9)
        if margin is None or margin <= 0:
            failures.append(f"gain 8/40: READY before the gain is within 1 dB "
                            f"(wake {wake.t_wake_ns:.1f} ns)")
        print(f"model_gain_db = {wake.gain_db:.3f}")
        print(f"model_t_wake_ns = {wake.t_wake_ns:.2f}")
        if margin is not None:
            print(f"ready_margin_ns = {margin * 1e9:.2f}")

    # summary
    for message in failures:
        print(f"FAIL {message}")
    for message in unknowns:
        print(f"UNKNOWN {message}")
    print(f"cosim_checks = {checks}")
    print(f"cosim_failures = {len(failures)}")
    print(f"cosim_unknowns = {len(unknowns)}")


if __name__ == "__main__":
    main_guard(main)
