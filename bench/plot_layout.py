#!/usr/bin/env python3
"""Small picture of a layout, drawn by KLayout."""

import argparse
import sys
from pathlib import Path

# IHP SG13G2 layer numbers, with the colour and KLayout stipple of each. The
# plates are drawn as frames, so that the shield and devices under them show.
HOLLOW = 1
DENSE = 2
SPARSE = 9
LAYERS = [
    ("Activ", 1, 0, 0x00A000, DENSE),
    ("GatPoly", 5, 0, 0xC00000, DENSE),
    ("Metal1", 8, 0, 0x3050FF, SPARSE),
    ("Metal2", 10, 0, 0x909090, SPARSE),
    ("Metal3", 30, 0, 0x20B0B0, SPARSE),
    ("Metal4", 50, 0, 0xE08000, SPARSE),
    ("Metal5", 67, 0, 0xA040E0, HOLLOW),
    ("MIM", 36, 0, 0xFF3080, HOLLOW),
    ("TopMetal1", 126, 0, 0xC0A000, HOLLOW),
]
PIXELS_PER_UM = 10


class Refusal(Exception):
    pass


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(prog="plot_layout.py")
    parser.add_argument("--run", required=True, help="the commit or run that the picture names")
    parser.add_argument("--out", required=True)
    parser.add_argument("gds")
    return parser.parse_args(arguments)


def draw(gds, out, run):
    if not Path(gds).is_file():
        raise Refusal(f"no layout at {gds}")
    # KLayout's module is imported here, so that a refusal needs no KLayout.
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise Refusal(f"{gds} holds no drawn cell")
    box = top.dbbox()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.width = 2 if stipple == HOLLOW else 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(box)
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    view.save_image(out, width, height)
    print(f"drew {top.name} of {run}: {box.width():.2f} um by {box.height():.2f} um into {out}")


def main(arguments):
    options = parse_arguments(arguments)
    try:
        draw(options.gds, options.out, options.run)
    except Refusal as refusal:
        print(f"plot_layout.py: {refusal}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
