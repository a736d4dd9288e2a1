#!/usr/bin/env python3
"""Tests of the geometry check on arrays drawn from tests/cases/geometry."""

import math
import re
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
NESTED_RING = 1000
NESTED_SPACE = 300

DEFAULT_ROLES = """
D D D D D
D M M M D
D M S M D
D M M M D
D D D D D
"""


def draw_unit(drawing, x, y, role, emitter_implant="psdm", collector_implant=True, nested=False):
    """One PNP unit with its lower-left corner at (x, y); the role decides its emitter wiring.

    A nested unit's emitter is a ring of diffusion around a second emitter, both under its contacts.
    """
    def inset(by):
        return (x + by, y + by, x + PITCH - by, y + PITCH - by)

    centre = (x + PITCH // 2, y + PITCH // 2)
    emitter = inset((PITCH - EMITTER) // 2)
    contacts = squares(emitter, 300)
    pad = grow(bounds(contacts), 80)
    if nested:
        drawing.draw("diff", *ring(emitter, NESTED_RING), grow(emitter, -NESTED_RING - NESTED_SPACE))
    else:
        drawing.draw("diff", emitter)
    drawing.draw(emitter_implant, inset(IMPLANT_SPLIT_INSET))
    drawing.draw("licon", *contacts)
    drawing.draw("li1", pad)

    well = inset(NWELL_INSET)
    drawing.draw("nwell", well)
    drawing.draw("pnp", grow(well, 100))
    base = inset(BASE_INSET)
    if role != "N":
        drawing.draw("tap", *ring(base, BASE_WIDTH))
    drawing.draw("nsdm", *ring(grow(base, IMPLANT_ENCLOSURE), IMPLANT_SPLIT_INSET - BASE_INSET + IMPLANT_ENCLOSURE))
    drawing.draw("li1", *ring(base, BASE_WIDTH))
    for side in ring(base, BASE_WIDTH):
        drawing.draw("licon", *squares(side, 120))

    collector = inset(0)
    drawing.draw("tap", *ring(collector, COLLECTOR_WIDTH))
    if collector_implant:
        drawing.draw("psdm", *ring(collector, COLLECTOR_WIDTH + IMPLANT_ENCLOSURE))
    drawing.draw("li1", *ring(collector, COLLECTOR_WIDTH))
    for side in ring(collector, COLLECTOR_WIDTH):
        drawing.draw("licon", *squares(side, 120))

    # base to collector, left and right of the emitter
    if role != "B":
        drawing.draw("li1", box(x + COLLECTOR_WIDTH, centre[1] - STRAP // 2, x + BASE_INSET, centre[1] + STRAP // 2))
        drawing.draw("li1", box(x + PITCH - BASE_INSET, centre[1] - STRAP // 2, x + PITCH - COLLECTOR_WIDTH, centre[1] + STRAP // 2))

    if role in "DN":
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
    F a dummy whose emitter floats, B a dummy whose base floats, N a dummy without a base tap,
    and . an empty position. Moves shift a whole unit by nm, and nested units have a second
    emitter inside their own. The emitter implant and the units' collector implant can be
    changed, and lone emitters without collector or base can be added by their centres.
    The ring can be left out, cut, left without contacts or set at another gap, and a list of
    rings draws each of them.
    """
    known(case, {"expect", "says", "never_says", "array"}, "case")
    array = case.get("array", {})
    known(array, {"roles", "move", "nested", "emitter_implant", "collector_implant", "emitter", "ring", "labels", "omit_layers"}, "array")
    guards = array.get("ring", {})
    guards = guards if isinstance(guards, list) else [guards]
    for guard in guards:
        known(guard, {"draw", "gap", "width", "cut", "contacts"}, "ring")
    for move in array.get("move", []):
        known(move, {"column", "row", "dx", "dy"}, "move")
    for position in array.get("nested", []):
        known(position, {"column", "row"}, "nested")
    for lone in array.get("emitter", []):
        known(lone, {"x", "y"}, "emitter")
    picture = [line.split() for line in array.get("roles", DEFAULT_ROLES).strip().splitlines()]
    grid = len(picture)
    if any(len(symbols) != grid or not set(symbols) <= set("SMDFBN.") for symbols in picture):
        raise ValueError(f"roles must be a square of S, M, D, F, B, N and .: {picture}")
    moves = {(m["column"], m["row"]): (m.get("dx", 0), m.get("dy", 0)) for m in array.get("move", [])}
    nested = {(n["column"], n["row"]) for n in array.get("nested", [])}
    emitter_implant = array.get("emitter_implant", "psdm")
    if emitter_implant not in ("psdm", "nsdm"):
        raise ValueError(f"emitter_implant must be psdm or nsdm: {emitter_implant}")
    collector_implant = array.get("collector_implant", True)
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
            centre = draw_unit(drawing, column * PITCH + dx, row * PITCH + dy, role, emitter_implant, collector_implant, (column, row) in nested)
            if role == "S":
                singles.append((centre, column * PITCH + dx))
            elif role == "M":
                multiples.append(centre)

    # lone emitters
    for lone in array.get("emitter", []):
        emitter = grow((lone["x"], lone["y"], lone["x"], lone["y"]), EMITTER // 2)
        well = grow(emitter, (PITCH - EMITTER) // 2 - NWELL_INSET)
        drawing.draw("diff", emitter)
        drawing.draw("psdm", grow(emitter, (PITCH - EMITTER) // 2 - IMPLANT_SPLIT_INSET))
        drawing.draw("nwell", well)
        drawing.draw("pnp", grow(well, 100))

    # guard rings, their li1 always drawn so that vss reaches the units
    side = grid * PITCH
    outlines = []
    for guard in guards:
        width = guard.get("width", 500)
        outlines.append(grow((0, 0, side, side), guard.get("gap", 1000) + width))
        sides = ring(outlines[-1], width)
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
    outer = bounds(outlines)
    for index in range(grid):
        along = index * PITCH + PITCH // 2
        half = STRAP // 2
        drawing.draw("li1", box(along - half, outer[1], along + half, 0), box(along - half, side, along + half, outer[3]))
        drawing.draw("li1", box(outer[0], along - half, 0, along + half), box(side, along - half, outer[2], along + half))

    # vss on met1 over the left side of the first ring
    first = outlines[0]
    left = box(first[0], PITCH + PITCH // 2, first[0] + guards[0].get("width", 500), PITCH + PITCH // 2 + 1500)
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
        moved = self.folder / "moved.gds"
        move = (240, 320)
        draw_case({"array": {"move": [{"column": 1, "row": 1, "dx": move[0], "dy": move[1]}]}}, moved)
        status, _, output = CHECK.run(moved)
        self.assertEqual(status, 1, output)

        # One Q8 unit moved by (dx, dy) shifts the mean of the eight unit centres by an eighth of
        # the move, and the offset is the length of that shift.
        dx, dy = move[0] / 8, move[1] / 8
        offset = math.hypot(dx, dy)
        figure = re.search(r"^centroid e8: 8 units, offset (\S+) nm \(dx (\S+), dy (\S+)\)$", output, re.MULTILINE)
        self.assertIsNotNone(figure, output)
        for printed, computed in zip(figure.groups(), (offset, dx, dy)):
            self.assertAlmostEqual(float(printed), computed, delta=0.0005)
        problem = re.search(r"^FAIL centroid of e8 is (\S+) nm off the array centre, past 5 nm$", output, re.MULTILINE)
        self.assertIsNotNone(problem, output)
        self.assertAlmostEqual(float(problem.group(1)), offset, delta=0.0005)


if __name__ == "__main__":
    unittest.main(verbosity=2)
