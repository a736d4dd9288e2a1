#!/usr/bin/env python3
"""Draws vref against temperature and against supply from the temp and supply runs of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold", "ss_lowres_cold", "ff_highres_hot"]
COLOURS = ["#000000", "#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#17becf", "#ff7f0e"]
TEMPERATURES = ["-40", "27", "125"]
PANEL_WIDTH, HEIGHT, MARGIN = 420, 400, 70


def table(log, first):
    """The rows of the table that the bench prints with first as its first column, as floats."""
    text = log.read_text()
    header = re.search(rf"(?m)^Index\s+{first}\s+point_vref\b.*$", text)
    if not header:
        raise ValueError(f"{log}: no table of {first} and point_vref")
    rows = []
    for line in text[header.end():].splitlines()[2:]:
        words = line.split()
        if not words or not words[0].isdigit():
            break
        rows.append([float(word) for word in words[1:]])
    if len(rows) < 2:
        raise ValueError(f"{log}: fewer than two points")
    return rows


def points(log, first, keep=lambda x: True):
    """(x, vref in mV) pairs of a run, in the order of x."""
    return sorted((row[0], row[1] * 1e3) for row in table(log, first) if keep(row[0]))


def panel(curves, left, title, label):
    xs = [x for _, values in curves for x, _ in values]
    ys = [y for _, values in curves for _, y in values]
    x0, x1, y0, y1 = min(xs), max(xs), min(ys), max(ys)
    width = PANEL_WIDTH - 2 * MARGIN + 20
    scale_x = lambda x: left + MARGIN + (x - x0) / (x1 - x0) * width
    scale_y = lambda y: HEIGHT - MARGIN - (y - y0) / (y1 - y0) * (HEIGHT - 2 * MARGIN)
    parts = [
        f'<rect x="{left + MARGIN}" y="{MARGIN}" width="{width}" height="{HEIGHT - 2 * MARGIN}" fill="none" stroke="black"/>',
        f'<text x="{left + MARGIN + width / 2}" y="{MARGIN - 12}" text-anchor="middle">{title}</text>',
        f'<text x="{left + MARGIN + width / 2}" y="{HEIGHT - 30}" text-anchor="middle">{label}, from {x0:g} to {x1:g}</text>',
        f'<text x="{left + 20}" y="{HEIGHT / 2}" text-anchor="middle" transform="rotate(-90 {left + 20} {HEIGHT / 2})">vref (mV), from {y0:.2f} to {y1:.2f}</text>',
    ]
    for colour, values in curves:
        path = " ".join(f"{scale_x(x):.1f},{scale_y(y):.1f}" for x, y in values)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
    return parts


def svg(panels, legend_top):
    total = PANEL_WIDTH * len(panels)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{total}" height="{HEIGHT + 40}" font-family="sans-serif" font-size="12">',
             f'<rect width="{total}" height="{HEIGHT + 40}" fill="white"/>']
    for index, (curves, title, label) in enumerate(panels):
        parts += panel(curves, index * PANEL_WIDTH, title, label)
    step = total / len(CORNERS)
    for index, (corner, colour) in enumerate(zip(CORNERS, COLOURS)):
        parts.append(f'<text x="{index * step + 10}" y="{legend_top}" fill="{colour}">{corner}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the signoff run's folder, holding spec/temp and spec/supply")
    parser.add_argument("figures", type=Path, help="the folder for vref_temperature.svg and vref_supply.svg")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    try:
        temperature = [(colour, points(spec / "temp" / corner / "run.log", "point_temp")) for corner, colour in zip(CORNERS, COLOURS)]
        supply = []
        for temp in TEMPERATURES:
            curves = [(colour, points(spec / "supply" / f"{corner}_temp_{temp}" / "run.log", "point_supply", lambda vdd: vdd >= 1.4 - 1e-9))
                      for corner, colour in zip(CORNERS, COLOURS)]
            supply.append((curves, f"{temp} °C", "supply (V)"))
    except (OSError, ValueError) as error:
        print(f"vref_curves: {error}", file=sys.stderr)
        return 1
    (arguments.figures / "vref_temperature.svg").write_text(svg([(temperature, "each corner at its own supply", "temperature (°C)")], HEIGHT + 25))
    (arguments.figures / "vref_supply.svg").write_text(svg(supply, HEIGHT + 25))
    return 0


if __name__ == "__main__":
    sys.exit(main())
