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


def draw_ring(drawing, half, spec):
    """A square tap ring around a hole of 2 * half nm, with its implant, contacts, metals and label; returns its outer half size."""
    known(spec, {"kind", "net", "width", "slot", "well", "contacts"}, "ring")
    kind = spec["kind"]
    width = spec.get("width", TAP_WIDTH)
    outline = (-half - width, -half - width, half + width, half + width)
    sides = ring(outline, width)

    # tap, implant, contacts and metals
    taps = list(sides)
    if spec.get("slot", False):
        right = taps.pop()
        taps += [box(right[0], right[1], right[2], -SLOT // 2), box(right[0], SLOT // 2, right[2], right[3])]
    drawing.draw("tap", *taps)
    drawing.draw(IMPLANTS[kind], *ring(grow(outline, IMPLANT_ENCLOSURE), width + 2 * IMPLANT_ENCLOSURE))
    margin = min(120, (width - CONTACT) // 2)
    if spec.get("contacts", True):
        for piece in taps:
            drawing.draw("licon", *squares(piece, margin))
    drawing.draw("li1", *sides)
    for side in sides:
        drawing.draw("mcon", *squares(side, margin))
    drawing.draw("met1", *sides)

    # n-well, whole, short of the right side, or none
    well = spec.get("well", "whole" if kind == "n" else "none")
    if well not in ("whole", "short", "none"):
        raise ValueError(f"well must be whole, short or none: {well}")
    if well != "none":
        wells = ring(grow(outline, WELL_ENCLOSURE), width + 2 * WELL_ENCLOSURE)
        drawing.draw("nwell", *(wells[:-1] if well == "short" else wells))

    if spec.get("net"):
        drawing.pin("met1", box(outline[0], -width // 2, outline[0] + width, width - width // 2), spec["net"])
    return half + width


def draw_case(case, path):
    """Draws a case's rings, innermost first, around an empty core or the given diffusions into a GDS file."""
    known(case, {"expect", "says", "never_says", "options", "rings", "diff", "omit_layers"}, "case")
    drawing = Drawing("dt_guard_ring", case.get("omit_layers", []))

    # devices
    for area in case.get("diff", []):
        drawing.draw("diff", area)
        drawing.draw("nsdm", grow(area, IMPLANT_ENCLOSURE))

    # rings, innermost first
    half = FIRST_HOLE
    for spec in case.get("rings", DEFAULT_RINGS):
        half = draw_ring(drawing, half, spec) + SPACING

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
