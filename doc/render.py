"""Renders a GDS cell to a small PNG for the docs: $PYTHON_EXE doc/render.py CELL.gds OUT.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# kit layer, colour, and whether it is drawn hatched
LAYERS = [
    ((64, 20), 0xc0c0c0, True),   # nwell
    ((65, 20), 0x40a040, False),  # diff
    ((65, 44), 0x906020, False),  # tap
    ((66, 20), 0xd03030, False),  # poly
    ((67, 20), 0x8040c0, False),  # li1
    ((68, 20), 0x3060e0, False),  # met1
    ((69, 20), 0xe0a020, False),  # met2
    ((70, 20), 0x20b0b0, False),  # met3
    ((89, 44), 0xe06090, False),  # capm
    ((71, 20), 0x6070a0, False),  # met4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, hatched in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerProperties()
        node.source = "%d/%d@1" % (layer, datatype)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if hatched else 3
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 400)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: doc/render.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
