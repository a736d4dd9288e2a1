#!/usr/bin/env python3
"""Tests of the implant check on shapes drawn from tests/cases/implants."""

import unittest

from drawing import Drawing, known
from harness import CaseTests, Check, InputTests, add_case_tests

LAYERS = ("diff", "tap", "psdm", "nsdm", "nwell")
# with no shapes given: one p+ diff, its psdm 125 nm past it on every side
DEFAULT = {"diff": [[0, 0, 2000, 1000]], "psdm": [[-125, -125, 2125, 1125]]}

# cases on which the check gives a wrong answer; they stay in as expected failures, with the reason
KNOWN_MISSES = {
    # The enclosure is measured by growing the shapes with square corners, so a notch in the
    # implant's corner that stays more than 125 nm from the diffusion's corner is reported.
    "test_notch_in_implant_corner",
}


def draw_case(case, path):
    """Draws a case's boxes, given in nm on each layer, into a GDS file."""
    known(case, {"expect", "says", "never_says", "options", *LAYERS}, "case")
    drawing = Drawing("dt_implant_case")
    shapes = {layer: case[layer] for layer in LAYERS if layer in case} or DEFAULT
    for layer, boxes in shapes.items():
        drawing.draw(layer, *[tuple(b) for b in boxes])
    drawing.write(path)


CHECK = Check("implants", "dt_implant_case", [], draw_case)


class Cases(CaseTests, unittest.TestCase):
    check = CHECK


add_case_tests(Cases)


class Inputs(InputTests, unittest.TestCase):
    check = CHECK

    def test_no_cell_given_fails(self):
        self.assertNotChecked(*CHECK.run(self.whole), "--cell")


for name in KNOWN_MISSES:
    setattr(Cases, name, unittest.expectedFailure(getattr(Cases, name)))


if __name__ == "__main__":
    unittest.main(verbosity=2)
