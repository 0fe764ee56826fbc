#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py  Renders a GDS cell to a PNG with KLayout
# ------------------------------------------------------------------------------
"""Render the top cell of a GDS file to a PNG, whole or a window of it."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, lowest first
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, nargs=2, default=(1200, 900), metavar=("WIDTH", "HEIGHT"))
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    for entry in view.each_layer():
        shown = (entry.source_layer, entry.source_datatype) in SHOWN
        entry.visible = shown
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    view.save_image(args.png, *args.size)
    print(f"{args.png}: {layout.top_cell().name}")


if __name__ == "__main__":
    main()
