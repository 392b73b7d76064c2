#!/usr/bin/env python3
"""Render a drawn cell to a PNG."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom up: wells, diffusion and taps, poly, local interconnect, metals 1-3
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)]


def render(gds, png, cell, width):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    # Keep the layers that show the floorplan; hide implants, markers and labels
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", help="the cell to show (default: the file's name)")
    parser.add_argument("--width", type=int, default=1400, help="pixels across")
    args = parser.parse_args()
    if not args.gds.exists():
        sys.exit(f"no layout at {args.gds}")
    render(args.gds, args.png, args.cell or args.gds.stem, args.width)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
