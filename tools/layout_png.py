"""A PNG of a GDS cell for the documents, drawn by KLayout with a fixed set of layers."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, colour; drawn in this order
LAYERS = [
    ((64, 20), "#9a9a9a", "nwell"),
    ((65, 20), "#2e9e3e", "diff"),
    ((66, 20), "#c8303a", "poly"),
    ((67, 20), "#a45ad8", "li"),
    ((68, 20), "#3a6fd8", "met1"),
    ((69, 20), "#d89a2a", "met2"),
    ((70, 20), "#2ab8c8", "met3"),
    ((89, 44), "#e0e040", "capm"),
    ((71, 20), "#d05aa0", "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        print(f"layout_png: {arguments.gds} has no drawn top cell", file=sys.stderr)
        return 1
    box = top.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 2
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(arguments.output, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
