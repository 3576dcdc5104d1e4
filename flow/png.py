# ==============================================================================
# png.py   Picture of the routed SAR from its GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

WIDTH = 600

gds, png = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                                "platforms", "ihp-sg13g2", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.box()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
