#!/usr/bin/env python3
"""Draw each built cell's layout to a PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def draw(gds, png, layer_properties, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(100, min(int(width * box.height() / box.width()), 3 * width))
    view.zoom_fit()
    view.save_image(png, width, height)
    return box


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="cells drawn in build/layout")
    parser.add_argument("--layout-dir", default="build/layout")
    parser.add_argument("--out-dir", default="doc")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("plot_layout: PDK_ROOT is not set", file=sys.stderr)
        return 1
    layer_properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    os.makedirs(args.out_dir, exist_ok=True)
    for cell in args.cells:
        gds = os.path.join(args.layout_dir, f"{cell}.gds")
        if not os.path.isfile(gds):
            print(f"plot_layout: {gds} is missing; run make layout first", file=sys.stderr)
            return 1
        png = os.path.join(args.out_dir, f"layout_{cell}.png")
        box = draw(gds, png, layer_properties, args.width)
        print(f"plot_layout: {cell} {box.width():.2f} x {box.height():.2f} um -> {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
