# ==============================================================================
# render.py                        picture of the front end's layout
# ==============================================================================

import os

import pya

GDS = "build/gds/rx_frontend.gds"
PNG = "doc/rx_frontend_layout.png"

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 420, 1300)
