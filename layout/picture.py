import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

layout = db.Layout()
layout.read(gds)
bbox = layout.top_cell().dbbox()
width = 900
height = int(width * bbox.height() / bbox.width())

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
