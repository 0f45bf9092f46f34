#!/usr/bin/env python3
"""Draws a part of a built layout as a PNG, by default the array's lower left corner (tap column, dummy ring and core cells).
Needs KLayout's Python module ($PYTHON_EXE)."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom up. TopMetal1 is the VSS plane over everything, so it is left out. PolyRes is the body of
# the reference row's rhigh resistor.
SHOWN = [(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (36, 0)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/layout_array.png")
    parser.add_argument("--window", type=float, nargs=4, default=(-0.3, -0.3, 9.0, 5.5), metavar=("X0", "Y0", "X1", "Y1"))
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    options = parser.parse_args()
    if not os.path.isfile(options.gds):
        print(f"ERROR {options.gds} is missing; run make layout first")
        return 1

    layout = db.Layout()
    layout.read(options.gds)
    x0, y0, x1, y1 = options.window

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    kept = {f"{layer}/{datatype}" for layer, datatype in SHOWN}
    position = view.begin_layers()
    while not position.at_end():
        node = position.current()
        source = node.source.split("@")[0]
        node.visible = source in kept
        position.next()
    view.zoom_box(db.DBox(x0, y0, x1, y1))
    view.save_image(options.out, options.width, int(options.width * (y1 - y0) / (x1 - x0)))
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
