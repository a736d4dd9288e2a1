#!/usr/bin/env python3
"""Geometry check of the PNP array, read from its GDS."""

import math
import sys
from pathlib import Path

from layout import CannotCheck, Layout, Parser, centroid_offsets, db, hole_polygons, interior_point, report

LAYERS = ["nwell", "diff", "tap", "psdm", "pnp", "licon", "li1", "mcon", "met1", "via", "met2"]
CONDUCTORS = ["diff", "tap", "licon", "li1", "mcon", "met1", "via", "met2"]
CONTACTS = [("diff", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]

DEVICES = ["e1", "e8"]
SUPPLY = "vss"


def box_distance(box, segment):
    """Distance between a box and a segment; zero when they touch or cross."""
    if db.Region(box).interacting(db.Edges([segment])).count() > 0:
        return 0.0

    def point_to_segment(point, edge):
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        return math.hypot(edge.p1.x + t * dx - point.x, edge.p1.y + t * dy - point.y)

    def point_to_box(point):
        dx = max(box.left - point.x, 0, point.x - box.right)
        dy = max(box.bottom - point.y, 0, point.y - box.top)
        return math.hypot(dx, dy)

    corners = [box.p1, db.Point(box.right, box.bottom), box.p2, db.Point(box.left, box.top)]
    return min([point_to_box(segment.p1), point_to_box(segment.p2)] + [point_to_segment(c, segment) for c in corners])


def mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


class Array(Layout):
    def __init__(self, path, cell_name):
        super().__init__(path, cell_name, LAYERS)
        self.connect(CONDUCTORS, CONTACTS)
        self.read_labels(DEVICES + [SUPPLY])


def check(array, limit_nm, gap_nm):
    problems = list(array.label_problems) + array.shared_labels()
    figures = []

    # emitters: p+ diffusion inside a PNP-marked n-well
    regions = array.regions
    wells = regions["nwell"] & regions["pnp"]
    emitters = (regions["diff"] & regions["psdm"]).inside(wells)
    if emitters.is_empty():
        raise CannotCheck("no emitter found: no p+ diffusion lies inside a PNP-marked n-well")
    units = []
    for emitter in emitters.each():
        box = emitter.bbox()
        centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        net, reason = array.net_name("diff", interior_point(emitter))
        if net is not None and net not in DEVICES + [SUPPLY]:
            net, reason = None, f"on {net}, not on {', '.join(DEVICES)} or {SUPPLY}"
        if net is None:
            problems.append(f"emitter at ({centre[0] * array.nm:.0f}, {centre[1] * array.nm:.0f}) nm can't be assigned: it is {reason}")
        base = regions["tap"] & wells.interacting(db.Region(emitter))
        units.append({"emitter": emitter, "centre": centre, "net": net, "base": base})

    # unit outline: the p-tap whose holes each hold one emitter
    ptap = ((regions["tap"] & regions["psdm"]) - regions["nwell"]).merged()
    collector_rings = []
    others = []
    for polygon in ptap.each():
        cells = [hole for hole in hole_polygons(polygon) if emitters.inside(db.Region(hole)).count() == 1]
        (collector_rings if cells else others).append(polygon)
    if not collector_rings:
        raise CannotCheck("no unit collector ring found around an emitter")
    outline = db.Region(collector_rings).bbox()
    centre = ((outline.left + outline.right) / 2, (outline.bottom + outline.top) / 2)

    # positions
    def clusters(values, spread):
        groups = [[values[0]]]
        for value in values[1:]:
            if value - groups[-1][-1] > spread:
                groups.append([])
            groups[-1].append(value)
        return len(groups)

    spread = min(min(u["emitter"].bbox().width(), u["emitter"].bbox().height()) for u in units) / 2
    columns = clusters(sorted(u["centre"][0] for u in units), spread)
    rows = clusters(sorted(u["centre"][1] for u in units), spread)
    if columns != rows or columns % 2 == 0 or columns < 3:
        raise CannotCheck(f"the emitters form a {columns} x {rows} grid, not an odd square with a dummy ring")
    grid = columns
    pitch_x = outline.width() / grid
    pitch_y = outline.height() / grid
    figures.append(f"units: {len(units)} on a {grid} x {grid} grid, pitch {pitch_x * array.nm:.1f} nm, outline {outline.width() * array.nm:.0f} x {outline.height() * array.nm:.0f} nm")

    positions = {}
    for unit in units:
        column = math.floor((unit["centre"][0] - outline.left) / pitch_x)
        row = math.floor((unit["centre"][1] - outline.bottom) / pitch_y)
        positions.setdefault((column, row), []).append(unit)
    for (column, row), held in sorted(positions.items()):
        if not (0 <= column < grid and 0 <= row < grid):
            problems.append(f"an emitter lies outside the unit outline, at column {column}, row {row}")
        elif len(held) > 1:
            problems.append(f"position at column {column}, row {row} holds {len(held)} emitters")
    for column in range(1, grid - 1):
        for row in range(1, grid - 1):
            if (column, row) not in positions:
                problems.append(f"position at column {column}, row {row} is empty")

    # centroids
    members = {device: [u["centre"] for u in units if u["net"] == device] for device in DEVICES}
    offset_figures, offset_problems = centroid_offsets(members, mean, centre, array.nm, limit_nm, "unit", "array")
    figures += offset_figures
    problems += offset_problems

    # dummy ring
    ring_positions = [(c, r) for c in range(grid) for r in range(grid) if c in (0, grid - 1) or r in (0, grid - 1)]
    tied = 0
    for column, row in ring_positions:
        where = f"column {column}, row {row}"
        held = positions.get((column, row), [])
        if not held:
            problems.append(f"dummy ring position at {where} is empty")
            continue
        unit = held[0]
        if unit["net"] != SUPPLY:
            problems.append(f"dummy ring position at {where} holds an emitter on {unit['net'] or 'no labelled net'}, not on {SUPPLY}")
            continue
        bases = [array.net_name("tap", interior_point(p)) for p in unit["base"].each()]
        off = [reason or f"on {name}" for name, reason in bases if name != SUPPLY]
        if not bases:
            problems.append(f"dummy at {where} has no base tap")
        elif off:
            problems.append(f"dummy at {where} has its base {off[0]}, not on {SUPPLY}")
        else:
            tied += 1
    dummies = sum(1 for u in units if u["net"] == SUPPLY)
    figures.append(f"dummies: {dummies} on {SUPPLY}, dummy ring {tied} of {len(ring_positions)} positions tied off")

    # guard ring: a closed p-tap ring wholly outside the unit outline
    outline_region = db.Region(outline)
    outside = [p for p in others if (db.Region(p) & outline_region).is_empty()]
    rings = []
    for polygon in outside:
        for hole in hole_polygons(polygon):
            if (outline_region - db.Region(hole)).is_empty():
                gap = min(box_distance(outline, edge) for edge in hole.each_edge()) * array.nm
                rings.append((gap, polygon))
    if not rings:
        if outside:
            problems.append("guard ring is not closed around the unit outline")
        else:
            problems.append("guard ring missing: no p-tap ring lies outside the unit outline")
    else:
        gap, polygon = min(rings, key=lambda item: item[0])
        figures.append(f"guard ring: closed, gap {gap:.0f} nm, set gap {gap_nm:g} nm")
        if gap < gap_nm:
            problems.append(f"guard ring is {gap:.0f} nm from the unit outline, under the set gap of {gap_nm:g} nm")
        name, reason = array.net_name("tap", interior_point(polygon))
        if name != SUPPLY:
            problems.append(f"guard ring is not on {SUPPLY}: it is {reason or 'on ' + name}")

    return figures, problems


def main():
    parser = Parser("geometry", description="Checks the centroids, the dummy ring and the guard ring of a PNP array.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="dt_pnp_array")
    parser.add_argument("--limit", type=float, default=5.0, help="largest centroid offset in nm")
    parser.add_argument("--gap", type=float, default=1000.0, help="least space from the unit outline to the guard ring in nm")
    arguments = parser.parse_args()

    def run():
        return check(Array(arguments.gds, arguments.cell), arguments.limit, arguments.gap)

    return report("geometry", arguments.gds, arguments.cell, run)


if __name__ == "__main__":
    sys.exit(main())
