"""PNG of a drawn cell, for the design notes: klayout -zz -r doc/layout_plot.py -rd gds=... -rd png=..."""

import os

import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
