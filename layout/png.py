# ----------------------------------------------------------------------------
# png.py  picture of the drawn core for the documents
# ----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=FILE -rd png=FILE -r layout/png.py, with
# KLAYOUT_PATH set to the kit's klayout folder for its layer colours.

import os

import pya

WIDTH  = 1000
HEIGHT = 1000

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, "sg13g2")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
# The picture takes the core's shape.
box = view.cellview(index).layout().top_cell().dbbox()
height = max(200, round(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, min(HEIGHT, height))
