# ----------------------------------------------------------------------------
# runs.py  run folders, the compiled model and sequencer builds
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from meas import MeasurementError


ROOT = Path(__file__).resolve().parent.parent
SEQUENCER_SOURCES = ["rtl/nilda_seq_clock_gate.sv", "rtl/nilda_seq.sv", "bench/nilda_seq_cosim.sv"]


def prepare(folder):
    """A run folder with the kit's .spiceinit, which loads the MOS models' OSDI."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    except OSError as error:
        raise MeasurementError(f"cannot prepare {folder}: {error}") from None
    return folder


def run_tool(arguments, timeout=300):
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasurementError(f"{arguments[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{arguments[0]} ran over {timeout} s") from None
    if result.returncode != 0:
        raise MeasurementError(f"{arguments[0]} failed:\n{result.stdout}{result.stderr}")


def compile_model(folder, timeout=300):
    osdi = folder / "nilda.osdi"
    run_tool(["openvaf", str(ROOT / "model/nilda.va"), "-o", str(osdi)], timeout)
    if not osdi.exists():
        raise MeasurementError("openvaf wrote no nilda.osdi")
    return osdi


def compile_sequencer(folder, pre_cycles, ready_cycles):
    vvp = folder / f"sequencer_{pre_cycles}_{ready_cycles}.vvp"
    run_tool(["iverilog", "-g2012", "-s", "nilda_seq_cosim",
              "-P", f"nilda_seq_cosim.PRE_CYCLES={pre_cycles}",
              "-P", f"nilda_seq_cosim.READY_CYCLES={ready_cycles}",
              "-o", str(vvp)] + [str(ROOT / source) for source in SEQUENCER_SOURCES])
    if not vvp.exists():
        raise MeasurementError(f"iverilog wrote no {vvp.name}")
    return vvp
