#!/usr/bin/env python3
"""Draws the trial floorplan that `dipper floorplan` lists as an SVG picture of outlines."""

import argparse
import csv
import sys
from pathlib import Path

SCALE = 2.5
MARGIN = 10

# fill by kind of cell
COLOURS = {
    "dt_mim_strip": "#bcbd22",
    "dt_mim_cap": "#bcbd22",
    "dt_pmos_mirror": "#1f77b4",
    "dt_resistor_core": "#9467bd",
    "dt_resistor_divider": "#9467bd",
    "dt_pnp_array": "#d62728",
    "dt_pnp_unit": "#d62728",
    "dt_startup": "#8c564b",
    "dt_opamp_floor": "#8c564b",
}
OPAMP = "#2ca02c"
CHANNEL = "#e8e8e8"


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or rows[0]["kind"] != "block":
        raise ValueError(f"{path}: the first row must be the block's outline")
    for row in rows:
        for key in ("x0", "y0", "x1", "y1"):
            row[key] = float(row[key])
    return rows


def svg(rows, title):
    block = rows[0]
    width, height = block["x1"] - block["x0"], block["y1"] - block["y0"]
    size = (width * SCALE + 2 * MARGIN, height * SCALE + 2 * MARGIN + 20)

    def box(row, fill, stroke="#000000", opacity=1.0):
        # SVG's y runs down, the layout's up
        x = MARGIN + (row["x0"] - block["x0"]) * SCALE
        y = MARGIN + 20 + (block["y1"] - row["y1"]) * SCALE
        w, h = (row["x1"] - row["x0"]) * SCALE, (row["y1"] - row["y0"]) * SCALE
        return f'<rect x="{x:.1f}" y="{y:.1f}" width="{w:.1f}" height="{h:.1f}" fill="{fill}" fill-opacity="{opacity}" stroke="{stroke}" stroke-width="1"/>'

    def label(row, text):
        x = MARGIN + ((row["x0"] + row["x1"]) / 2 - block["x0"]) * SCALE
        y = MARGIN + 20 + (block["y1"] - (row["y0"] + row["y1"]) / 2) * SCALE
        return f'<text x="{x:.1f}" y="{y + 4:.1f}" font-size="11" text-anchor="middle">{text}</text>'

    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{size[0]:.0f}" height="{size[1]:.0f}" font-family="DejaVu Sans, sans-serif">',
        '<rect width="100%" height="100%" fill="#ffffff"/>',
        f'<text x="{MARGIN}" y="{MARGIN + 8}" font-size="13">{title}, {width:.2f} x {height:.2f} um = {width * height:,.0f} um2</text>',
        box(block, "#ffffff"),
    ]
    for row in rows[1:]:
        if row["kind"] == "channel":
            parts.append(box(row, CHANNEL, stroke="none"))
            parts.append(label(row, "channel"))
    for row in rows[1:]:
        if row["kind"] == "instance":
            parts.append(box(row, COLOURS.get(row["cell"], OPAMP), opacity=0.45))
            small = (row["x1"] - row["x0"]) < 45 or (row["y1"] - row["y0"]) < 9
            parts.append(label(row, row["name"] if small else f'{row["name"]} ({row["cell"]})'))
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", type=Path, help="the CSV that `dipper floorplan` writes")
    parser.add_argument("svg", type=Path)
    parser.add_argument("--title", default="dt_reference, trial floorplan")
    arguments = parser.parse_args()
    try:
        rows = read(arguments.listing)
    except (OSError, ValueError, KeyError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    arguments.svg.write_text(svg(rows, arguments.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
