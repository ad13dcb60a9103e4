# ----------------------------------------------------------------------------
# plot.py    PNG view of the input core layout
# ----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/plot.py

import os

import pya

WIDTH = 1400
HEIGHT = 900

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
