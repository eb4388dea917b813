"""PNG of a drawn cell, for the design notes: klayout -zz -r doc/layout_plot.py -rd gds=... -rd png=... [-rd width=...]"""

import os

import pya

WIDTH = int(globals().get("width", 900))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the image takes the cell's own proportions, with a margin of 2% around it
box = view.active_cellview().cell.dbbox()
box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
