import os

import pya

# drawn layers that show each cell's plan, filled and outlined; the rest would hide it
LAYERS = {
    "removal": ({(1, 0), (5, 0), (31, 0), (10, 0), (30, 0), (67, 0), (36, 0)}, {(126, 0), (134, 0)}),
    "replica": ({(1, 0), (5, 0), (8, 0), (31, 0), (10, 0), (30, 0), (128, 0)}, {(36, 0), (126, 0)}),
    "integrator": ({(1, 0), (5, 0), (8, 0), (31, 0), (10, 0), (30, 0), (128, 0)}, {(36, 0), (126, 0)}),
}


def plot(gds, png, shown, outlined, width=900):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in shown | outlined
        if source in outlined:
            layer.dither_pattern = 1
            layer.width = 2
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


folder = globals().get("out", "build/layout")
cell = globals().get("cell", "removal")
plot(os.path.join(folder, f"{cell}.gds"), globals().get("png", f"doc/plots/{cell}_layout.png"), *LAYERS[cell])
