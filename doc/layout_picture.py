"""Draws a PNG of one layout, or of several abutted from the top down, from the GDS that make layout writes.

Run by make picture: klayout -zz -rd gds=GDS[,GDS...] -rd png=PNG [-rd width=W -rd height=H -rd turned=1]
-r doc/layout_picture.py. Several files are first joined into build/layout/strip.gds.
"""

import os

import pya

# the substrate, well and implant layers would hide the devices, so only these are shown
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (89, 44)}


def stacked(paths, turned):
    """One layout holding each file's top cell, the first at the top, each abutting the one above;
    turned a quarter turn anticlockwise, so the first lies at the left, for a landscape picture."""
    layout = pya.Layout()
    top = layout.create_cell("strip")
    y = 0
    for path in paths:
        part = pya.Layout()
        part.read(path)
        source = part.top_cell()
        box = source.bbox()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        y -= box.top
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(-box.left, y)))
        y += box.bottom
    if turned:
        view = layout.create_cell("strip_turned")
        view.insert(pya.CellInstArray(top.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
    return layout


def main():
    paths = gds.split(",")
    if len(paths) > 1:
        merged = os.path.join("build", "layout", "strip.gds")
        stacked(paths, globals().get("turned", "0") == "1").write(merged)
        paths = [merged]
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = pya.LayoutView()
    view.load_layout(paths[0], True)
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
    view.save_image(png, int(globals().get("width", 900)), int(globals().get("height", 1100)))


main()
