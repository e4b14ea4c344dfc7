# -----------------------------------------------------------------------------
# plot.py   small PNG of the drawn core, through KLayout
# -----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot.py GDS PNG [width in pixels] [x0 y0 x1 y1]

import os
import sys

import klayout.db as db
import klayout.lay as lay

if not os.environ.get("PDK_ROOT"):
    sys.exit("plot.py: PDK_ROOT (the folder that holds ihp-sg13g2) is not set")
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not os.path.isfile(LYP):
    sys.exit(f"plot.py: no layer properties of the kit at {LYP}")
SHOWN = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126, 134, 128}


def main(gds, png, width=900, *box):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current().dup()
        props.visible = props.source_layer in SHOWN and props.source_datatype == 0
        view.set_layer_properties(it, props)
        it.next()
    area = db.DBox(*box) if box else view.active_cellview().cell.dbbox()
    height = int(width * area.height() / area.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, area, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:4]),
         *(float(a) for a in sys.argv[4:8]))
