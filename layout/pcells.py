# -----------------------------------------------------------------------------
# pcells.py   device cells of the core from the kit's KLayout PCells
# -----------------------------------------------------------------------------
# Run by nilda_core.py through $PYTHON_EXE (KLayout's Python). Reads a JSON list
# of [cell name, PCell, parameters] and writes one static cell for each.

import json
import os
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("pcells.py: PDK_ROOT (the folder that holds ihp-sg13g2) is not set")
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
if not os.path.isdir(KIT):
    sys.exit(f"pcells.py: no KLayout library of the kit at {KIT}")
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db        # noqa: E402
import sg13g2_pycell_lib       # noqa: E402,F401  registers SG13_dev


def main(spec_path, out_path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    for name, pcell, params in json.load(open(spec_path)):
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            sys.exit(f"pcells: no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.is_proxy() or cell.is_library_cell():
            layout.delete_cell(cell.cell_index())
    layout.write(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
