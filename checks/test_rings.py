#!/usr/bin/env python3
"""Tests of the guard ring check on rings drawn from tests/cases/rings."""

import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

from drawing import CONTACT, Drawing, box, grow, known, ring, squares

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "rings.py"
CASES = ROOT / "tests" / "cases" / "rings"
OPTIONS = ["--cell", "dt_guard_ring", "--ring", "vss:p", "--ring", "vdd:n"]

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


def run_check(path, *options, python_flags=()):
    command = [sys.executable, *python_flags, str(CHECK), str(path), *options]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stdout + result.stderr


class Cases(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def check_case(self, path):
        case = tomllib.loads(path.read_text())
        gds = Path(self.folder.name) / "dt_guard_ring.gds"
        draw_case(case, gds)
        status, stdout, output = run_check(gds, *case.get("options", OPTIONS))
        verdict = stdout.strip().splitlines()[-1]
        self.assertIn(case["expect"], ("pass", "fail"))
        if case["expect"] == "pass":
            self.assertEqual(status, 0, output)
            self.assertEqual(verdict, "rings: PASS", output)
        else:
            self.assertIn(status, (1, 2), output)
            self.assertRegex(verdict, r"^rings: FAIL, (\d+ problems?|not checked)$", output)
            self.assertEqual(verdict.endswith("not checked"), status == 2, output)
        for text in case.get("says", []):
            self.assertIn(text, output)
        for text in case.get("never_says", []):
            self.assertNotIn(text, output)


def case_test(path):
    return lambda self: self.check_case(path)


for case_path in sorted(CASES.glob("*.toml")):
    setattr(Cases, f"test_{case_path.stem}", case_test(case_path))


class Inputs(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)
        self.whole = self.folder / "whole.gds"
        draw_case({}, self.whole)

    def assertNotChecked(self, status, stdout, output, says):
        self.assertEqual(status, 2, output)
        self.assertIn(says, output)
        self.assertEqual(stdout.strip().splitlines()[-1], "rings: FAIL, not checked", output)

    def test_case_folder_is_there(self):
        self.assertGreater(len(list(CASES.glob("*.toml"))), 10)

    def test_missing_file_fails(self):
        self.assertNotChecked(*run_check(self.folder / "absent.gds", *OPTIONS), "no such file")

    def test_garbled_file_fails(self):
        garbled = self.folder / "garbled.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        self.assertNotChecked(*run_check(garbled, *OPTIONS), "not a readable GDS")

    def test_truncated_file_fails(self):
        cut = self.folder / "cut.gds"
        cut.write_bytes(self.whole.read_bytes()[: self.whole.stat().st_size // 2])
        self.assertNotChecked(*run_check(cut, *OPTIONS), "not a readable GDS")

    def test_other_cell_name_fails(self):
        options = ["--cell", "dt_other", "--ring", "vss:p", "--ring", "vdd:n"]
        self.assertNotChecked(*run_check(self.whole, *options), "has no cell dt_other")

    def test_python_without_klayout_fails(self):
        # -S keeps site-packages, where klayout is installed, off the path
        self.assertNotChecked(*run_check(self.whole, *OPTIONS, python_flags=["-S"]), "has no klayout module")

    def test_unknown_ring_kind_fails(self):
        self.assertNotChecked(*run_check(self.whole, "--ring", "vss:q"), "'vss:q' is not NET:p or NET:n")

    def test_no_ring_given_fails(self):
        self.assertNotChecked(*run_check(self.whole), "--ring")


if __name__ == "__main__":
    unittest.main(verbosity=2)
