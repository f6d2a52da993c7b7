"""Routed logic from the flow's GDS: $PYTHON_EXE doc/plots/routed_logic.py FINAL.gds OUT.png"""

import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 600

# ASAP7 GDS layers, drawn bottom first: wells and cells dim, then the routing metals
LAYERS = [
    ("cells", 1, 0, "#303030"),
    ("M1", 19, 0, "#4a6fa5"),
    ("M2", 20, 0, "#3fa34d"),
    ("M3", 30, 0, "#d1495b"),
    ("M4", 40, 0, "#edae49"),
    ("M5", 50, 0, "#8e6bbf"),
    ("M6", 60, 0, "#00a6a6"),
]


def main(gds, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(output, SIZE, SIZE, 0, 0, 0, db.DBox(), False)

    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    print(f"{gds}: {top.name}, {box.width():.2f} x {box.height():.2f} um, drawn to {output}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
