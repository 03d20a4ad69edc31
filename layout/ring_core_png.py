"""Picture of the drawn ring core in the kit's layer colours. Runs under KLayout's Python."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
box = view.active_cellview().cell.dbbox()
if len(sys.argv) > 3:
    box = db.DBox(*map(float, sys.argv[3:7]))
width = 1600
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
