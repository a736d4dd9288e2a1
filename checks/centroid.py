#!/usr/bin/env python3
"""Centroid check of interdigitated MOS devices, read from their GDS."""

import sys
from pathlib import Path

from layout import CannotCheck, Layout, Parser, area_centre, box_centre, centroid_offsets, db, interior_point, plural, report

REQUIRED = ["diff", "poly", "licon", "li1"]
OPTIONAL = ["tap", "mcon", "met1", "via", "met2"]
CONDUCTORS = ["sd", "poly", "tap", "licon", "li1", "mcon", "met1", "via", "met2"]
CONTACTS = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]


class Pair(Layout):
    def __init__(self, path, cell_name, names):
        super().__init__(path, cell_name, REQUIRED, OPTIONAL)
        # The channel is cut out of the diffusion so that a gate doesn't join its source to its drain.
        self.connect(CONDUCTORS, CONTACTS, {"sd": lambda drawn: drawn["diff"] - drawn["poly"]})
        self.read_labels(names)


def check(pair, devices, dummy, limit_nm):
    problems = list(pair.label_problems) + pair.shared_labels()
    figures = []
    nm = pair.nm

    # fingers and their gate nets
    gates = (pair.region("diff") & pair.region("poly")).merged()
    if gates.is_empty():
        raise CannotCheck("no gate found: no poly crosses the diffusion")
    fingers = {device: [] for device in devices}
    dummies = 0
    for gate in gates.each():
        net, reason = pair.net_name("poly", interior_point(gate))
        if net == dummy:
            dummies += 1
        elif net in fingers:
            fingers[net].append(gate)
        else:
            reason = reason or f"on {net}, not on {', '.join(devices)} or {dummy}"
            problems.append(f"finger at {pair.place(gate)} can't be assigned: its gate is {reason}")

    # pair centre, dummies left out
    placed = [gate for device in devices for gate in fingers[device]]
    centre = None
    if placed:
        extent = db.Region(placed).bbox()
        centre = box_centre(extent)
        figures.append(f"pair: {plural(len(placed), 'finger')}, gates span {extent.width() * nm:.0f} x {extent.height() * nm:.0f} nm")

    # centroids
    offset_figures, offset_problems = centroid_offsets(fingers, area_centre, centre, nm, limit_nm, "finger", "pair")
    figures += offset_figures
    problems += offset_problems
    figures.append(f"dummies: {dummies} on {dummy}")

    return figures, problems


def main():
    parser = Parser("centroid", description="Checks that interdigitated MOS devices share their centroid.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="dt_nmos_pair")
    parser.add_argument("--device", action="append", required=True, help="gate net of a device; give each device once")
    parser.add_argument("--dummy", required=True, help="gate net of the dummy fingers")
    parser.add_argument("--limit", type=float, default=5.0, help="largest centroid offset in nm")
    arguments = parser.parse_args()
    devices = list(dict.fromkeys(arguments.device))
    if arguments.dummy in devices:
        parser.error(f"{arguments.dummy} is given as both a device and the dummy")

    def run():
        return check(Pair(arguments.gds, arguments.cell, devices + [arguments.dummy]), devices, arguments.dummy, arguments.limit)

    return report("centroid", arguments.gds, arguments.cell, run)


if __name__ == "__main__":
    sys.exit(main())
