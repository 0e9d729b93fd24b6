"""Draws the pt_core GDS to a PNG with KLayout's Python module."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and colour of each layer drawn, bottom first
LAYERS = [
    ((64, 20), 0xc8c8ff, "nwell"),
    ((65, 20), 0x40b040, "diff"),
    ((66, 20), 0xe04040, "poly"),
    ((67, 20), 0x8a5a2b, "li1"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xc040c0, "met2"),
    ((70, 20), 0x30b0b0, "met3"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="a region in um instead of the whole core")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds)
    layout = view.cellview(index).layout()
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name == "nwell" else 2
        view.insert_layer(view.end_layers(), properties)
    top = layout.top_cell()
    box = db.DBox(*arguments.box) if arguments.box else top.dbbox()
    view.zoom_box(box)
    height = max(1, int(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
