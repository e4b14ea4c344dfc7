# -----------------------------------------------------------------------------
# test_rtl.py  Sequencer benches, their mutants and the d_cosim demo
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run_bench(rtl_dir, work_dir, *options, environment=None):
    result = subprocess.run(["sh", str(rtl_dir / "run_bench.sh"), *options, str(work_dir)],
                            capture_output=True, text=True, timeout=300, env=environment)
    return result.returncode, figures(result.stdout), result.stdout + result.stderr


# -----------------------------------------------------------------------------
# Icarus testbench and the d_cosim counts around the model
# -----------------------------------------------------------------------------
# A bench that cannot run fails, even when only its figures are asked for:
# a tool missing, an ngspice error, a run that writes no record.
STAND_INS = {
    "openvaf missing": ("openvaf", None, "openvaf is not installed"),
    "ngspice missing": ("ngspice", None, "ngspice is not installed"),
    "ngspice error":   ("ngspice", "echo 'Error: no such model'; exit 1", "ngspice failed"),
    "no record":       ("ngspice", "exit 0", "cannot read"),
}


@pytest.mark.parametrize("case", sorted(STAND_INS))
def test_bench_that_cannot_run_fails(tmp_path, case):
    tool, script, message = STAND_INS[case]
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ["iverilog", "vvp", "openvaf", "ngspice"]:
        found = shutil.which(name)
        assert found, f"{name} is not installed"
        if name != tool:
            (tools / name).symlink_to(found)
    if script is not None:
        (tools / tool).write_text(f"#!/bin/sh\n{script}\n")
        (tools / tool).chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", PYTHON=sys.executable)
    status, values, log = run_bench(ROOT / "rtl", tmp_path / "work", "--figures",
                                    environment=environment)
    assert status != 0, log
    assert "failures" not in values, log
    assert message in log and "the d_cosim bench did not run" in log, log


# Each mutant is a deliberate test bug, written to a copy of the RTL only.
MUTANTS = {
    "ready_early": (
        "assign ready_done = (count_next == {1'b0, ready_cycles});",
        "assign ready_done = (count_next == {1'b0, ready_cycles} - 7'd1);",
        "failures"),
    "pre_chopped_by_wake": (
        "end else if (!wake_sync && (!pre || pre_done)) begin",
        "end else if (!wake_sync) begin",
        "failures"),
    "clock_never_gated": (
        "assign clock_enable = en ? (pre | ~ready | ~wake_sync) : wake_sync;",
        "assign clock_enable = 1'b1;",
        "failures"),
    "ready_without_reset": (
        "            ready <= 1'b0;\n            count <= 6'd0;\n        end else if (!en) begin",
        "            count <= 6'd0;\n        end else if (!en) begin",
        "unknowns"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_mutant(tmp_path, name):
    original, mutated, figure = MUTANTS[name]
    rtl_copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl_copy)
    source = (rtl_copy / "nilda_seq.sv").read_text()
    assert source.count(original) == 1, name
    header = f"// deliberate test bug: {name}, a mutant the testbench must catch\n"
    (rtl_copy / "nilda_seq.sv").write_text(header + source.replace(original, mutated))

    status, values, log = run_bench(rtl_copy, tmp_path / "work", "--icarus-only")
    assert status != 0, log
    assert values.get(figure, 0) > 0, log


# -----------------------------------------------------------------------------
# d_cosim demo with the kit's buffers
# -----------------------------------------------------------------------------
def inline_deck(path, build_dir):
    """Inline $ROOT includes; the compiled model is reached by a relative path,
    since ngspice lowercases d_cosim's arguments."""
    lines = []
    for line in path.read_text().splitlines(keepends=True):
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(inline_deck(ROOT / match.group(1), build_dir))
        else:
            lines.append(line.replace("$ROOT/build/", build_dir))
    return "".join(lines)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def test_cosim_demo(tmp_path):
    vvp = tmp_path / "build/seq/nilda_seq_cosim.vvp"
    vvp.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-s", "nilda_seq_cosim", "-o", str(vvp),
                    str(ROOT / "rtl/nilda_seq_clock_gate.sv"), str(ROOT / "rtl/nilda_seq.sv"),
                    str(ROOT / "bench/nilda_seq_cosim.sv")],
                   check=True, timeout=120)

    deck = inline_deck(ROOT / "tests/cases/seq_cosim_demo.sp", "./build/")
    title, body = deck.split("\n", 1)
    deck = f"{title}\n.temp 27\n.param vddd = 1.2\n{body}"
    assert not [line for line in deck.splitlines() if "$ROOT" in line and not line.startswith("*")]
    (tmp_path / "run.sp").write_text(deck)
    shutil.copy(kit_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Unable to open" not in log and "mismatched XSPICE" not in log, log
    values = figures(log)

    # EN held low through the operating point, until the wake edge
    assert values["en_before_v"] < 0.1

    # three clock edges from wake to EN, EN and PRE together
    assert 150.0 < values["en_edge_ns"] < 160.0
    assert abs(values["pre_skew_ns"]) < 0.05
    assert abs(values["pre_width_ns"] - 200.0) < 2.0
    assert abs(values["ready_delay_ns"] - 1000.0) < 2.0
    assert 1350.0 < values["en_fall_ns"] < 1360.0
    assert abs(values["ready_skew_ns"]) < 0.5

    # vddd levels and real edges into 50 fF
    assert abs(values["en_high_v"] - 1.2) < 0.01
    assert abs(values["pre_high_v"] - 1.2) < 0.01
    assert 20.0 < values["en_rise_ps"] < 500.0
    assert 20.0 < values["pre_fall_ps"] < 500.0
