#!/usr/bin/env python3
"""Tests of the guard ring check on rings drawn from tests/cases/rings."""

import unittest

from drawing import CONTACT, Drawing, box, grow, known, ring, squares
from harness import CaseTests, Check, InputTests, add_case_tests

FIRST_HOLE = 5000
SPACING = 1000
TAP_WIDTH = 500
SLOT = 1000
WELL_ENCLOSURE = 180
IMPLANT_ENCLOSURE = 125
IMPLANTS = {"p": "psdm", "n": "nsdm"}
DEFAULT_RINGS = [{"kind": "p", "net": "vss"}, {"kind": "n", "net": "vdd"}]


SIDES = ("bottom", "top", "left", "right")


def frame(outline, widths):
    """The four sides of a ring in the order of ring(), each with its own width."""
    x0, y0, x1, y1 = outline
    return [
        box(x0, y0, x1, y0 + widths["bottom"]),
        box(x0, y1 - widths["top"], x1, y1),
        box(x0, y0, x0 + widths["left"], y1),
        box(x1 - widths["right"], y0, x1, y1),
    ]


def draw_ring(drawing, hole, spec):
    """A tap ring around a hole, with its implant, contacts, metals and label; returns its outline."""
    known(spec, {"kind", "net", "width", "widths", "around", "slot", "well", "contacts"}, "ring")
    kind = spec["kind"]
    width = spec.get("width", TAP_WIDTH)
    known(spec.get("widths", {}), set(SIDES), "ring widths")
    widths = {side: spec.get("widths", {}).get(side, width) for side in SIDES}
    outline = (hole[0] - widths["left"], hole[1] - widths["bottom"], hole[2] + widths["right"], hole[3] + widths["top"])
    sides = frame(outline, widths)

    # tap, implant, contacts and metals
    taps = list(sides)
    if spec.get("slot", False):
        right = taps.pop()
        middle = (hole[1] + hole[3]) // 2
        taps += [box(right[0], right[1], right[2], middle - SLOT // 2), box(right[0], middle + SLOT // 2, right[2], right[3])]
    drawing.draw("tap", *taps)
    drawing.draw(IMPLANTS[kind], *frame(grow(outline, IMPLANT_ENCLOSURE), {side: widths[side] + 2 * IMPLANT_ENCLOSURE for side in SIDES}))
    if spec.get("contacts", True):
        for piece in taps:
            drawing.draw("licon", *squares(piece, contact_margin(piece)))
    drawing.draw("li1", *sides)
    for side in sides:
        drawing.draw("mcon", *squares(side, contact_margin(side)))
    drawing.draw("met1", *sides)

    # n-well, whole, short of the right side, or none
    well = spec.get("well", "whole" if kind == "n" else "none")
    if well not in ("whole", "short", "none"):
        raise ValueError(f"well must be whole, short or none: {well}")
    if well != "none":
        wells = frame(grow(outline, WELL_ENCLOSURE), {side: widths[side] + 2 * WELL_ENCLOSURE for side in SIDES})
        drawing.draw("nwell", *(wells[:-1] if well == "short" else wells))

    if spec.get("net"):
        left = widths["left"]
        middle = (hole[1] + hole[3]) // 2
        drawing.pin("met1", box(outline[0], middle - left // 2, outline[0] + left, middle + left - left // 2), spec["net"])
    return outline


def contact_margin(piece):
    narrow = min(piece[2] - piece[0], piece[3] - piece[1])
    return min(120, (narrow - CONTACT) // 2)


def draw_case(case, path):
    """Draws a case's rings, innermost first, around an empty core or the given diffusions into a GDS file.

    A ring with an around box is drawn around that hole instead and leaves the nesting alone,
    and straps are extra met1 boxes.
    """
    known(case, {"expect", "says", "never_says", "options", "rings", "diff", "straps", "omit_layers"}, "case")
    drawing = Drawing("dt_guard_ring", case.get("omit_layers", []))

    # devices
    for area in case.get("diff", []):
        drawing.draw("diff", area)
        drawing.draw("nsdm", grow(area, IMPLANT_ENCLOSURE))

    # rings, innermost first
    half = FIRST_HOLE
    for spec in case.get("rings", DEFAULT_RINGS):
        if "around" in spec:
            draw_ring(drawing, tuple(spec["around"]), spec)
        else:
            outline = draw_ring(drawing, (-half, -half, half, half), spec)
            half = max(abs(edge) for edge in outline) + SPACING

    drawing.draw("met1", *[tuple(strap) for strap in case.get("straps", [])])
    drawing.write(path)


CHECK = Check("rings", "dt_guard_ring", ["--ring", "vss:p", "--ring", "vdd:n"], draw_case)


class Cases(CaseTests, unittest.TestCase):
    check = CHECK


add_case_tests(Cases)


class Inputs(InputTests, unittest.TestCase):
    check = CHECK

    def test_unknown_ring_kind_fails(self):
        self.assertNotChecked(*CHECK.run(self.whole, "--ring", "vss:q"), "'vss:q' is not NET:p or NET:n")

    def test_no_ring_given_fails(self):
        self.assertNotChecked(*CHECK.run(self.whole), "--ring")


if __name__ == "__main__":
    unittest.main(verbosity=2)
