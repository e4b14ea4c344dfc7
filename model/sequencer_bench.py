# ----------------------------------------------------------------------------
# sequencer_bench.py  sequencer in d_cosim around the amplifier's model
# ----------------------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

from meas import MeasurementError
from meas.deck import run_ngspice
from meas.post import main_guard
from meas.sequencer import check_record, pulses, ready_margin
from meas.wake import measure_wake, read_wake_data
from meas.wrdata import read_wrdata
from model.runs import ROOT, compile_model, compile_sequencer, prepare


VDDD = 1.2

# pre_cycles and ready_cycles of each build
# The default first, then short counts, both fields at their largest, no PRE,
# READY with EN, and READY inside the PRE pulse.
DEFAULT  = (8, 40)
VARIANTS = [DEFAULT, (4, 10), (15, 63), (0, 12), (9, 0), (2, 1)]

INCLUDE  = ".include $ROOT/bench/nilda_seq.inc"
VVP_PATH = "$ROOT/build/seq/nilda_seq_cosim.vvp"

# A sequencer that d_cosim cannot load is only a warning in ngspice.
COSIM_WARNINGS = ("Unable to open", "mismatched XSPICE")


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def write_deck(deck, folder, vvp, header=None):
    """The deck and the sequencer include in a run folder, the include pointed at one build.

    ngspice lowercases the d_cosim path, so it is relative and lowercase. A
    corner's header, where given, goes in under the title line."""
    text    = (ROOT / "bench" / deck).read_text()
    include = (ROOT / "bench/nilda_seq.inc").read_text()
    if text.count(INCLUDE) != 1:
        raise MeasurementError(f"{deck} needs one line '{INCLUDE}'")
    if include.count(VVP_PATH) != 1:
        raise MeasurementError(f"nilda_seq.inc no longer names {VVP_PATH}")
    (folder / "nilda_seq.inc").write_text(include.replace(VVP_PATH, f"./{vvp.name}"))
    text = text.replace(INCLUDE, ".include nilda_seq.inc")
    if header is not None:
        title, body = text.split("\n", 1)
        text = f"{title}\n.include {header}\n{body}"
    (folder / deck).write_text(text)
    return folder / deck


def simulate(deck, folder, osdi, vvp, header=None, card=None):
    prepare(folder)
    try:
        shutil.copy(osdi, folder / osdi.name)
        shutil.copy(vvp, folder / vvp.name)
        if card is not None:
            shutil.copy(card, folder / "nilda_model.inc")
    except OSError as error:
        raise MeasurementError(f"cannot prepare {folder}: {error}") from None
    for stale in ("logic.dat", "wake.dat"):
        (folder / stale).unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    output = run_ngspice(write_deck(deck, folder, vvp, header), timeout=300, environment=environment)
    (folder / "run.log").write_text(output)
    for warning in COSIM_WARNINGS:
        if warning in output:
            raise MeasurementError(f"d_cosim in {folder}: {warning}")


def judge(folder, variant, vddd):
    """Checks and unknown spans of one run's pins, and the EN and READY records."""
    time, (clock, wake, enable, pre, ready) = read_wrdata(folder / "logic.dat", 5, least_rows=100)
    result, spans = check_record(time, clock, wake, enable, pre, ready, vddd, *variant)
    return result, spans, (time, enable, ready)


# -----------------------------------------------------------------------------
# READY against the gain, at one corner
# -----------------------------------------------------------------------------
def ready_after_gain(folder, osdi, card, header, vddd):
    """The default build around the corner's fitted model, a -40 dBm tone in.

    Returns the pin checks, their failures (READY before the gain is within
    1 dB of final among them), the model's wake time under the sequencer and
    READY's margin after it. The record ends about 100 ns after READY: a
    gain that has not settled by then is a READY that came too early."""
    builds = folder / "builds"
    builds.mkdir(parents=True, exist_ok=True)
    vvp = compile_sequencer(builds, *DEFAULT)
    simulate("sequencer_gain.sp", folder, osdi, vvp, header, card)
    result, spans, (time, enable, ready) = judge(folder, DEFAULT, vddd)
    failures = list(result.failures) + list(spans)
    figures = {"checks": result.count + 1, "failures": failures}

    try:
        wake = measure_wake(*read_wake_data(folder / "wake.dat"), vddd)
    except MeasurementError as error:
        failures.append(f"no settled gain before the record's end: {error}")
        return figures
    figures["t_wake_ns"] = wake.t_wake_ns
    margin = ready_margin(pulses(time, enable, vddd / 2, "EN"),
                          pulses(time, ready, vddd / 2, "READY"), wake.t_wake_ns * 1e-9)
    if margin is None:
        failures.append("no single EN and READY pulse to time READY against the gain")
        return figures
    figures["margin_ns"] = margin * 1e9
    if margin <= 0:
        failures.append(f"READY before the gain is within 1 dB (wake {wake.t_wake_ns:.1f} ns)")
    return figures


# -----------------------------------------------------------------------------
# counts over a schedule of requests, each build
# -----------------------------------------------------------------------------
def main():
    if len(sys.argv) != 2:
        raise MeasurementError("usage: python3 -m model.sequencer_bench WORK_DIR")
    work = Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(work)
    builds = {variant: compile_sequencer(work, *variant) for variant in VARIANTS}

    checks = 0
    failures = []
    unknowns = []
    for variant in VARIANTS:
        name = f"counts {variant[0]}/{variant[1]}"
        folder = work / f"counts_{variant[0]}_{variant[1]}"
        simulate("sequencer_counts.sp", folder, osdi, builds[variant])
        result, spans, _ = judge(folder, variant, VDDD)
        checks += result.count
        failures.extend(f"{name}: {message}" for message in result.failures)
        unknowns.extend(f"{name}: {message}" for message in spans)
        print(f"{name}: {result.count} checks, {len(result.failures)} failed, {len(spans)} unknown")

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
