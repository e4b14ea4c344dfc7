# -----------------------------------------------------------------------------
# spice.py  ngspice runs in a scratch folder
# -----------------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
TIMEOUT_S = 300


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"kit ngspice setup not found: {spiceinit}")
    return Path(root)


def run(deck, outputs, folder=None, kit=True):
    """Run one deck, return {name: text} for each output file it must write."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="nilda_size_") as scratch:
            return run(deck, outputs, scratch, kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)

    # kit decks need the kit's .spiceinit beside them and PDK naming the kit
    if kit:
        root = kit_root()
        shutil.copy(root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        env["PDK"] = KIT
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}) in {folder}:\n{log[-2000:]}")
    for bad in ("Error", "error:", "singular", "Timestep too small", "no convergence"):
        if bad in log:
            raise RuntimeError(f"ngspice reported '{bad}' in {folder}:\n{log[-2000:]}")

    texts = {}
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise RuntimeError(f"ngspice wrote no {name} in {folder}:\n{log[-2000:]}")
        texts[name] = path.read_text()
    return texts


def read_wrdata(text, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as {name: array}."""
    lines = [line for line in text.splitlines() if line.strip()]
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise ValueError(f"wrdata has {len(header)} columns, expected {len(names) + 1}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"garbled wrdata line: {line[:80]}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise ValueError("wrdata is empty or holds a non-finite value")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns
