#!/usr/bin/env python3
"""Draws the loop-break curves of one startup_loop run as an SVG picture."""

import argparse
import sys
from pathlib import Path

WIDTH, HEIGHT, MARGIN = 640, 400, 60


def curve(path):
    """Bus voltage and v(gl) - v(gbus), from the deck's wrdata file of one sweep."""
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise ValueError(f"{path}: a line of {len(words)} columns, where wrdata writes 4")
        gl, bus = float(words[1]), float(words[3])
        points.append((bus, gl - bus))
    if len(points) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return points


def svg(curves, title):
    buses = [bus for points, _, _ in curves for bus, _ in points]
    values = [value for points, _, _ in curves for _, value in points]
    x0, x1 = min(buses), max(buses)
    y0, y1 = min(values + [0.0]), max(values + [0.0])
    scale_x = lambda bus: MARGIN + (bus - x0) / (x1 - x0) * (WIDTH - 2 * MARGIN)
    scale_y = lambda value: HEIGHT - MARGIN - (value - y0) / (y1 - y0) * (HEIGHT - 2 * MARGIN)
    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="12">',
        f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
        f'<text x="{WIDTH / 2}" y="24" text-anchor="middle">{title}</text>',
        f'<line x1="{MARGIN}" y1="{scale_y(0)}" x2="{WIDTH - MARGIN}" y2="{scale_y(0)}" stroke="#888" stroke-dasharray="4 4"/>',
        f'<rect x="{MARGIN}" y="{MARGIN}" width="{WIDTH - 2 * MARGIN}" height="{HEIGHT - 2 * MARGIN}" fill="none" stroke="black"/>',
        f'<text x="{WIDTH / 2}" y="{HEIGHT - 20}" text-anchor="middle">bus voltage (V), from {x0:.2f} to {x1:.2f}</text>',
        f'<text x="18" y="{HEIGHT / 2}" text-anchor="middle" transform="rotate(-90 18 {HEIGHT / 2})">v(gl) - v(gbus), from {y0:.2f} to {y1:.2f} V</text>',
    ]
    for index, (points, colour, name) in enumerate(curves):
        path = " ".join(f"{scale_x(bus):.1f},{scale_y(value):.1f}" for bus, value in points)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="{3 - index}"/>')
        parts.append(f'<text x="{WIDTH - MARGIN - 10}" y="{MARGIN + 18 + 16 * index}" text-anchor="end" fill="{colour}">{name}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a startup_loop run folder holding loop_down.txt and loop_up.txt")
    parser.add_argument("svg", type=Path)
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    try:
        curves = [
            (curve(arguments.run / "loop_down.txt"), "#1f77b4", "bus from vdd down"),
            (curve(arguments.run / "loop_up.txt"), "#d62728", "bus from 0 V up"),
        ]
    except (OSError, ValueError) as error:
        print(f"loop_break: {error}", file=sys.stderr)
        return 1
    arguments.svg.write_text(svg(curves, arguments.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
