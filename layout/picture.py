"""Draws a cell's GDS to a small PNG in the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="build/layout/CELL.gds")
    parser.add_argument("png", help="doc/layout/CELL.png")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"picture: no layout at {args.gds}")
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"picture: no layer properties at {layer_file}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()

    # Fit the cell with a small margin and keep its aspect ratio
    bbox = view.active_cellview().cell.dbbox()
    margin = 0.03 * max(bbox.width(), bbox.height())
    bbox = bbox.enlarged(margin, margin)
    height = round(args.width * bbox.height() / bbox.width())

    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, bbox, False)
    print(f"{args.png}: {args.width} x {height} px, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
