#!/usr/bin/env python3
"""Implant check: psdm and nsdm enclose each diffusion and tap of their kind by 0.125 um, except on a
butting edge (the kit's rules psd.5a, psd.5b, nsd.5a and nsd.5b), and every diffusion and tap lies
under an implant.

signoff's DRC runs the kit's sky130A_mr.drc, which has no implant enclosure rule, and Magic, which
reads a drawn implant only to tell the kind of each diffusion and tap, so an implant edge on the edge
of its tap passes both. This check stands in for those four rules.
"""

import sys
from pathlib import Path

from layout import CannotCheck, Layout, Parser, db, plural, report

ENCLOSURE_NM = 125
# rule, implant, the layer it encloses, the layer of the other kind whose shared edge is a butting edge,
# and the name of the enclosed shapes in messages
RULES = [
    ("psd.5a", "psdm", "diff", "tap", "p+ diff"),
    ("psd.5b", "psdm", "tap", "diff", "p-tap"),
    ("nsd.5a", "nsdm", "diff", "tap", "n+ diff"),
    ("nsd.5b", "nsdm", "tap", "diff", "n-tap"),
]
OTHER = {"psdm": "nsdm", "nsdm": "psdm"}


class Implants(Layout):
    def __init__(self, path, cell_name):
        super().__init__(path, cell_name, [], ["diff", "tap", "psdm", "nsdm"])
        if self.region("diff").is_empty() and self.region("tap").is_empty():
            raise CannotCheck(f"{cell_name} has no diff (65/20) or tap (65/44)")


def shortfalls(layout, implant, layer, butting_layer):
    """The shapes of a layer under an implant, and where the implant falls short of enclosing them.

    The enclosure is measured by growing the shapes with square corners, which at a corner asks a
    little more than a Euclidean measure. Within the enclosure of a butting edge (an edge shared with
    the other layer under the other implant) nothing is asked.
    """
    enclosing = layout.region(implant).merged()
    under = (layout.region(layer) & enclosing).merged()
    other = (layout.region(butting_layer) & layout.region(OTHER[implant])).merged()
    reach = round(ENCLOSURE_NM / layout.nm)
    butting = under.edges() & other.edges()
    exempt = butting.extended(reach, reach, reach, reach, False)
    missing = (under.sized(reach) - enclosing - exempt).merged()
    return under, missing


def where(layout, polygon):
    """A shortfall's place and extent; the place of a ring is the centre of its hole."""
    extent = polygon.bbox()
    return f"{layout.place(polygon)}, over {extent.width() * layout.nm:.0f} x {extent.height() * layout.nm:.0f} nm"


def check(layout):
    problems = []
    figures = []
    for rule, implant, layer, butting_layer, kind in RULES:
        under, missing = shortfalls(layout, implant, layer, butting_layer)
        if under.is_empty():
            figures.append(f"{rule}: no {kind}")
            continue
        figures.append(f"{rule}: {plural(under.count(), kind + ' shape')}, {plural(missing.count(), 'shortfall')}")
        for polygon in missing.each():
            problems.append(f"{rule}: {implant} encloses the {kind} by less than {ENCLOSURE_NM} nm at {where(layout, polygon)}")

    # diffusion and tap under no implant, which neither rule sees
    for layer in ("diff", "tap"):
        bare = (layout.region(layer) - layout.region("psdm") - layout.region("nsdm")).merged()
        for polygon in bare.each():
            problems.append(f"{layer} under no implant at {where(layout, polygon)}")
    return figures, problems


def main():
    parser = Parser("implants", description="Checks that psdm and nsdm enclose each diffusion and tap of their kind by 0.125 um but on a butting edge.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args()

    def run():
        return check(Implants(arguments.gds, arguments.cell))

    return report("implants", arguments.gds, arguments.cell, run)


if __name__ == "__main__":
    sys.exit(main())
