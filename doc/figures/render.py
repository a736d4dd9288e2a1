#!/usr/bin/env python3
"""Renders a built cell's GDS to a PNG picture for the documents."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# sky130 layer, datatype, colour
LAYERS = [
    ("nwell", 64, 20, "#c8c8c8"),
    ("diff", 65, 20, "#2ca02c"),
    ("tap", 65, 44, "#98df8a"),
    ("poly", 66, 20, "#d62728"),
    ("licon", 66, 44, "#202020"),
    ("li1", 67, 20, "#9467bd"),
    ("mcon", 67, 44, "#404040"),
    ("met1", 68, 20, "#1f77b4"),
    ("via", 68, 44, "#606060"),
    ("met2", 69, 20, "#ff7f0e"),
    ("via2", 69, 44, "#808080"),
    ("met3", 70, 20, "#17becf"),
    ("capm", 89, 44, "#bcbd22"),
    ("via3", 70, 44, "#a0a0a0"),
    ("met4", 71, 20, "#e377c2"),
]


def render(gds, cell, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"render: {gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--width", type=int, default=1600)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"render: no such file {arguments.gds}")
    render(arguments.gds, arguments.cell, arguments.png, arguments.width)


if __name__ == "__main__":
    main()
