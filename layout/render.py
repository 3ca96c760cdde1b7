# ==============================================================================
# render.py                     picture of a GDS cell with the kit's colours
# ==============================================================================

import os
import sys

import klayout.lay as lay

if len(sys.argv) not in (3, 4):
    sys.exit("usage: $PYTHON_EXE layout/render.py CELL.gds OUT.png [WIDTH]")
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) == 4 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))
