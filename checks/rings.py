#!/usr/bin/env python3
"""Guard ring check: the rings are closed, on their nets and nested."""

import argparse
import sys
from pathlib import Path

from layout import Layout, Parser, db, hole_polygons, interior_point, report

CONDUCTORS = ["tap", "licon", "li1", "mcon", "met1", "via", "met2"]
CONTACTS = [("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
IMPLANTS = {"p": "psdm", "n": "nsdm"}


class Rings(Layout):
    def __init__(self, path, cell_name, rings):
        kinds = {kind for _, kind in rings}
        required = ["tap", "licon", "li1"] + [IMPLANTS[kind] for kind in sorted(kinds)] + (["nwell"] if "n" in kinds else [])
        optional = [name for name in ["nwell", "psdm", "nsdm", "diff", "mcon", "met1", "via", "met2"] if name not in required]
        super().__init__(path, cell_name, required, optional)
        self.connect(CONDUCTORS, CONTACTS)
        self.read_labels(list(dict.fromkeys(net for net, _ in rings)))


def ring_spec(text):
    net, _, kind = text.partition(":")
    if not net or kind not in IMPLANTS:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET:p or NET:n")
    return net, kind


def least_width(polygon):
    # A width check as wide as the ring's extent reports every pair of facing edges; the nearest pair is the width.
    extent = polygon.bbox()
    pairs = db.Region(polygon).width_check(max(extent.width(), extent.height()) + 1)
    return min(pair.distance() for pair in pairs.each())


def lies_inside(region, hole):
    return (region - db.Region(hole)).is_empty()


def check(layout, rings):
    problems = list(layout.label_problems) + layout.shared_labels()
    figures = []
    nm = layout.nm

    # taps by kind
    tap = layout.region("tap")
    nwell = layout.region("nwell")
    taps = {
        "p": ((tap & layout.region("psdm")) - nwell).merged(),
        "n": (tap & layout.region("nsdm")).merged(),
    }
    nets = {kind: [(polygon, layout.net_name("tap", interior_point(polygon))) for polygon in taps[kind].each()] for kind in taps}
    for kind in taps:
        if nets[kind]:
            names = sorted({name or "no labelled net" for _, (name, _) in nets[kind]})
            figures.append(f"{kind}-taps: {len(nets[kind])}, on {', '.join(names)}")
    for polygon, (name, _) in nets["n"]:
        if not (db.Region(polygon) - nwell).is_empty():
            where = f"on {name}" if name else f"at {layout.place(polygon)}"
            problems.append(f"n-tap {where} is not wholly inside nwell")

    # each ring closed on its net
    found = []
    for net, kind in rings:
        title = f"ring {net} ({kind}-tap)"
        on_net = [polygon for polygon, (name, _) in nets[kind] if name == net]
        closed = [polygon for polygon in on_net if polygon.holes() > 0]
        ring = None
        if not on_net:
            problems.append(f"{title} missing: no {kind}-tap on {net}")
        elif not closed:
            problems.append(f"{title} is not closed")
        else:
            # Of several closed taps on one net, the one with the largest hole is the ring.
            polygon, hole = max(((polygon, hole) for polygon in closed for hole in hole_polygons(polygon)), key=lambda item: item[1].area())
            extent = hole.bbox()
            figures.append(f"{title}: closed, hole {extent.width() * nm:.0f} x {extent.height() * nm:.0f} nm, width {least_width(polygon) * nm:.0f} nm")
            ring = (title, polygon, hole)
        found.append(ring)

    # nesting, innermost first
    for inner, outer in zip(found, found[1:]):
        if inner is None or outer is None:
            continue
        if lies_inside(db.Region(inner[1]), outer[2]):
            figures.append(f"nested: {inner[0]} inside {outer[0]}")
        else:
            problems.append(f"{inner[0]} does not lie inside the hole of {outer[0]}")

    # devices inside the innermost ring
    diffs = layout.region("diff").merged()
    if found and found[0] is not None:
        title, _, hole = found[0]
        outside = [polygon for polygon in diffs.each() if not lies_inside(db.Region(polygon), hole)]
        for polygon in outside:
            problems.append(f"diff at {layout.place(polygon)} lies outside the hole of {title}")
        if diffs.is_empty():
            figures.append(f"devices: no diff inside {title}")
        else:
            figures.append(f"devices: {diffs.count() - len(outside)} of {diffs.count()} diff shapes inside {title}")

    return figures, problems


def main():
    parser = Parser("rings", description="Checks that guard rings are closed, on their nets and nested.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="dt_guard_ring")
    parser.add_argument("--ring", type=ring_spec, action="append", required=True, metavar="NET:KIND", help="a ring on NET of p-tap or n-tap, innermost first")
    arguments = parser.parse_args()

    def run():
        return check(Rings(arguments.gds, arguments.cell, arguments.ring), arguments.ring)

    return report("rings", arguments.gds, arguments.cell, run)


if __name__ == "__main__":
    sys.exit(main())
