#!/usr/bin/env python3
"""Tests of the geometry check on arrays drawn from tests/cases/geometry."""

import unittest

from drawing import Drawing, bounds, box, grow, known, ring, squares
from harness import CaseTests, Check, InputTests, add_case_tests

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "pnp": (82, 44),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}

PITCH = 6700
EMITTER = 3400
COLLECTOR_WIDTH = 500
NWELL_INSET = 750
BASE_INSET = 940
BASE_WIDTH = 410
IMPLANT_SPLIT_INSET = 1500
IMPLANT_ENCLOSURE = 125
STRAP = 500
WIRE = 800

DEFAULT_ROLES = """
D D D D D
D M M M D
D M S M D
D M M M D
D D D D D
"""


def draw_unit(drawing, x, y, role):
    """One PNP unit with its lower-left corner at (x, y); the role decides its emitter wiring."""
    def inset(by):
        return (x + by, y + by, x + PITCH - by, y + PITCH - by)

    centre = (x + PITCH // 2, y + PITCH // 2)
    emitter = inset((PITCH - EMITTER) // 2)
    contacts = squares(emitter, 300)
    pad = grow(bounds(contacts), 80)
    drawing.draw("diff", emitter)
    drawing.draw("psdm", inset(IMPLANT_SPLIT_INSET))
    drawing.draw("licon", *contacts)
    drawing.draw("li1", pad)

    well = inset(NWELL_INSET)
    drawing.draw("nwell", well)
    drawing.draw("pnp", grow(well, 100))
    base = inset(BASE_INSET)
    drawing.draw("tap", *ring(base, BASE_WIDTH))
    drawing.draw("nsdm", *ring(grow(base, IMPLANT_ENCLOSURE), IMPLANT_SPLIT_INSET - BASE_INSET + IMPLANT_ENCLOSURE))
    drawing.draw("li1", *ring(base, BASE_WIDTH))
    for side in ring(base, BASE_WIDTH):
        drawing.draw("licon", *squares(side, 120))

    collector = inset(0)
    drawing.draw("tap", *ring(collector, COLLECTOR_WIDTH))
    drawing.draw("psdm", *ring(collector, COLLECTOR_WIDTH + IMPLANT_ENCLOSURE))
    drawing.draw("li1", *ring(collector, COLLECTOR_WIDTH))
    for side in ring(collector, COLLECTOR_WIDTH):
        drawing.draw("licon", *squares(side, 120))

    # base to collector, left and right of the emitter
    if role != "B":
        drawing.draw("li1", box(x + COLLECTOR_WIDTH, centre[1] - STRAP // 2, x + BASE_INSET, centre[1] + STRAP // 2))
        drawing.draw("li1", box(x + PITCH - BASE_INSET, centre[1] - STRAP // 2, x + PITCH - COLLECTOR_WIDTH, centre[1] + STRAP // 2))

    if role == "D":
        inner = inset(BASE_INSET + BASE_WIDTH)
        drawing.draw("li1", box(centre[0] - STRAP // 2, inner[1], centre[0] + STRAP // 2, pad[1]))
        drawing.draw("li1", box(centre[0] - STRAP // 2, pad[3], centre[0] + STRAP // 2, inner[3]))
    if role in "SMB":
        mcons = squares(pad)
        drawing.draw("mcon", *mcons)
        drawing.draw("met1", grow(bounds(mcons), 60))
    if role == "B":
        # emitter to the collector ring on met1, over the base ring
        contact = box(x + 165, centre[1] - 85, x + 335, centre[1] + 85)
        drawing.draw("mcon", contact)
        drawing.draw("met1", box(x + 105, centre[1] - WIRE // 2, centre[0], centre[1] + WIRE // 2))
    return centre


def draw_case(case, path):
    """Draws a case's array into a GDS file.

    The roles are a picture of the array, top row first: S is Q1, M a Q8 unit, D a dummy,
    F a dummy whose emitter floats, B a dummy whose base floats, and . an empty position.
    Moves shift a whole unit by nm, and the ring can be left out, cut, left without contacts
    or set at another gap.
    """
    known(case, {"expect", "says", "never_says", "array"}, "case")
    array = case.get("array", {})
    known(array, {"roles", "move", "ring", "labels", "omit_layers"}, "array")
    known(array.get("ring", {}), {"draw", "gap", "width", "cut", "contacts"}, "ring")
    for move in array.get("move", []):
        known(move, {"column", "row", "dx", "dy"}, "move")
    picture = [line.split() for line in array.get("roles", DEFAULT_ROLES).strip().splitlines()]
    grid = len(picture)
    if any(len(symbols) != grid or not set(symbols) <= set("SMDFB.") for symbols in picture):
        raise ValueError(f"roles must be a square of S, M, D, F, B and .: {picture}")
    moves = {(m["column"], m["row"]): (m.get("dx", 0), m.get("dy", 0)) for m in array.get("move", [])}
    guard = array.get("ring", {})
    gap = guard.get("gap", 1000)
    width = guard.get("width", 500)
    drawing = Drawing("dt_pnp_array", array.get("omit_layers", []), LAYERS)
    labels = array.get("labels", ["e1", "e8", "vss"])

    centre_position = (grid // 2 * PITCH, grid // 2 * PITCH)
    singles, multiples = [], []
    for line, symbols in enumerate(picture):
        row = grid - 1 - line
        for column, role in enumerate(symbols):
            if role == ".":
                continue
            dx, dy = moves.get((column, row), (0, 0))
            centre = draw_unit(drawing, column * PITCH + dx, row * PITCH + dy, role)
            if role == "S":
                singles.append((centre, column * PITCH + dx))
            elif role == "M":
                multiples.append(centre)

    # guard ring, its li1 always drawn so that vss reaches the units
    side = grid * PITCH
    outer = grow((0, 0, side, side), gap + width)
    sides = ring(outer, width)
    if guard.get("cut", False):
        middle = side // 2
        right = sides.pop()
        sides += [box(right[0], right[1], right[2], middle - 500), box(right[0], middle + 500, right[2], right[3])]
    drawing.draw("li1", *sides)
    if guard.get("draw", True):
        drawing.draw("tap", *sides)
        drawing.draw("psdm", *[grow(s, IMPLANT_ENCLOSURE) for s in sides])
        if guard.get("contacts", True):
            for s in sides:
                drawing.draw("licon", *squares(s, 120))
    for index in range(grid):
        along = index * PITCH + PITCH // 2
        half = STRAP // 2
        drawing.draw("li1", box(along - half, outer[1], along + half, 0), box(along - half, side, along + half, outer[3]))
        drawing.draw("li1", box(outer[0], along - half, 0, along + half), box(side, along - half, outer[2], along + half))

    # vss on met1 over the ring's left side
    left = box(outer[0], PITCH + PITCH // 2, outer[0] + width, PITCH + PITCH // 2 + 1500)
    mcons = squares(left, 60)
    drawing.draw("mcon", *mcons)
    if "vss" in labels:
        drawing.pin("met1", grow(bounds(mcons), 60), "vss")

    # e1 on met1, down past the ring beside its column's pads; with no Q1 it still ends at the centre
    if not singles:
        singles = [((centre_position[0] + PITCH // 2, centre_position[1] + PITCH // 2), centre_position[0])]
    for (x, y), origin in singles:
        lane = origin + 700
        drawing.draw("met1", box(lane, y - WIRE // 2, x, y + WIRE // 2), box(lane, outer[1] - 1500, lane + 400, y + WIRE // 2))
        if "e1" in labels:
            drawing.pin("met1", box(lane, outer[1] - 1500, lane + 400, outer[1] - 700), "e1")

    # e8 on met2, up to a bus above the ring
    if multiples:
        bus_y = outer[3] + 1500
        for x, y in multiples:
            vias = [box(x - 350 + i * 400, y - 350 + j * 400, x - 200 + i * 400, y - 200 + j * 400) for i in range(2) for j in range(2)]
            drawing.draw("via", *vias)
            drawing.draw("met2", box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, bus_y))
        xs = [x for x, _ in multiples]
        drawing.draw("met2", box(min(xs) - WIRE // 2, bus_y - WIRE, max(xs) + WIRE // 2, bus_y))
        if "e8" in labels:
            drawing.pin("met2", box(min(xs) - WIRE // 2, bus_y - WIRE, min(xs) + WIRE // 2, bus_y), "e8")

    drawing.write(path)


CHECK = Check("geometry", "dt_pnp_array", [], draw_case)


class Cases(CaseTests, unittest.TestCase):
    check = CHECK


add_case_tests(Cases)


class Inputs(InputTests, unittest.TestCase):
    check = CHECK

    def test_centroid_against_hand_calculation(self):
        # A move of (240, 320) nm is 400 nm long, and eight units share it.
        moved = self.folder / "moved.gds"
        draw_case({"array": {"move": [{"column": 1, "row": 1, "dx": 240, "dy": 320}]}}, moved)
        status, _, output = CHECK.run(moved)
        self.assertNotEqual(status, 0, output)
        expected = (240**2 + 320**2) ** 0.5 / 8
        self.assertEqual(expected, 50.0)
        self.assertIn("centroid e8: 8 units, offset 50.000 nm (dx 30.000, dy 40.000)", output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
