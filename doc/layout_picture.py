"""Generates doc/injection_dac_layout.png, the picture of the injection DAC layout, from the GDS that make layout writes.

Run by make picture: klayout -zz -rd gds=GDS -rd png=PNG -r doc/layout_picture.py
"""

import os

import pya

WIDTH = 900
HEIGHT = 1100

# the substrate, well and implant layers would hide the devices, so only these are shown
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def main():
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell_view = view.cellview(0)
    layout = cell_view.layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(iterator, node)
        iterator.next()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


main()
