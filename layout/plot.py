# Draws doc/alpzet_bitcell.png and doc/alpzet_array.png from the built GDS, in the kit's layer colours.
# Run through KLayout by make plots.

import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PICTURES = [("build/gds/alpzet_bitcell.gds", "doc/alpzet_bitcell.png", 640, 300),
            ("build/gds/alpzet_array.gds", "doc/alpzet_array.png", 720, 280)]

# metal3 and above cover the whole cell, so only the devices, metal1 and metal2 are shown
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (6, 0), (8, 0), (19, 0), (10, 0)}


def picture(gds, png, width, height):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, width, height)


for gds, png, width, height in PICTURES:
    picture(gds, png, width, height)
