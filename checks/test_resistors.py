#!/usr/bin/env python3
"""Tests of the resistor check on the netlists and design points of tests/cases/resistors."""

import shutil
import subprocess
import sys
import tomllib
import unittest

import resistor_cases
from harness import ROOT, TemporaryFolder, verdict

SCRIPT = ROOT / "checks" / "resistors.py"
CASES = ROOT / "tests" / "cases" / "resistors"
DESIGN_POINT = CASES / "design_point.toml"
STATUS = {"pass": 0, "fail": 1, "not checked": 2}


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stdout + result.stderr


class Cases(TemporaryFolder, unittest.TestCase):
    def check_case(self, folder):
        case = tomllib.loads((folder / "case.toml").read_text())

        # clean's netlists, then the case's own, less those it leaves out
        extracted = self.folder / "extracted"
        extracted.mkdir()
        for path in [*sorted((CASES / "clean").glob("*.spice")), *sorted(folder.glob("*.spice"))]:
            shutil.copy(path, extracted / path.name)
        for cell in case.get("absent", []):
            (extracted / f"{cell}.spice").unlink()
        design_point = folder / case["design_point"] if "design_point" in case else folder / "design_point.toml"
        if "design_point" not in case and not design_point.exists():
            design_point = DESIGN_POINT

        status, stdout, output = run(extracted, design_point)
        self.assertEqual(status, STATUS[case["expect"]], output)
        expected = {"pass": "resistors: PASS", "not checked": "resistors: FAIL, not checked"}.get(case["expect"])
        if expected:
            self.assertEqual(verdict(stdout), expected, output)
        else:
            self.assertRegex(verdict(stdout), r"^resistors: FAIL, \d+ problems?$", output)
        for text in case.get("says", []):
            self.assertIn(text, output)
        for text in case.get("never_says", []):
            self.assertNotIn(text, output)


def case_test(folder):
    return lambda self: self.check_case(folder)


for folder in sorted(path for path in CASES.iterdir() if path.is_dir()):
    setattr(Cases, f"test_{folder.name}", case_test(folder))


class Figures(unittest.TestCase):
    def test_weight_of_clean_against_hand_calculation(self):
        # Every segment of r3 and r4 is 20 um by 1.41 um, so
        #   r3: 63 * 20 / 1.41 = 893.617 squares, r4: 41 * 20 / 1.41 = 581.560 squares,
        #   weight = 893.617 / (893.617 + 581.560) = 63 / 104 = 0.605769.
        status, stdout, output = run(CASES / "clean", DESIGN_POINT)
        self.assertEqual(status, 0, output)
        self.assertIn("893.62 squares", stdout)
        self.assertIn("581.56 squares", stdout)
        self.assertIn(f"R3/(R3+R4) from the sums of l/w, all segments sky130_fd_pr__res_xhigh_po: {63 / 104:.6f}", stdout)


def files(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


class Generator(TemporaryFolder, unittest.TestCase):
    def test_committed_cases_are_the_generators(self):
        resistor_cases.write(self.folder / "resistors")
        committed, generated = files(CASES), files(self.folder / "resistors")
        self.assertEqual(sorted(committed), sorted(generated))
        self.assertEqual([name for name in committed if committed[name] != generated[name]], [])


class Inputs(TemporaryFolder, unittest.TestCase):
    def assertNotChecked(self, status, stdout, output, says):
        self.assertEqual(status, 2, output)
        self.assertIn(says, output)
        self.assertEqual(verdict(stdout), "resistors: FAIL, not checked", output)

    def test_missing_folder_fails(self):
        self.assertNotChecked(*run(self.folder / "absent", DESIGN_POINT), "dt_resistor_core.spice: no such file")

    def test_bad_cell_option_fails(self):
        self.assertNotChecked(*run(CASES / "clean", DESIGN_POINT, "--cell", "dt_resistor_core"), "'dt_resistor_core' is not CELL:NAME,NAME")

    def test_resistor_in_no_cell_fails(self):
        self.assertNotChecked(*run(CASES / "clean", DESIGN_POINT, "--cell", "dt_resistor_core:r2,r5"), "r3 of")

    def test_resistor_in_two_cells_fails(self):
        options = ["--cell", "dt_resistor_core:r2,r5", "--cell", "dt_resistor_divider:r3,r4,r5"]
        self.assertNotChecked(*run(CASES / "clean", DESIGN_POINT, *options), "r5 is given in two cells")

    def test_binary_netlist_fails(self):
        shutil.copytree(CASES / "clean", self.folder / "extracted")
        (self.folder / "extracted" / "dt_resistor_core.spice").write_bytes(bytes(range(256)) * 4)
        self.assertNotChecked(*run(self.folder / "extracted", DESIGN_POINT), "is not a text netlist")

    def test_zero_byte_netlist_fails(self):
        shutil.copytree(CASES / "clean", self.folder / "extracted")
        (self.folder / "extracted" / "dt_resistor_core.spice").write_bytes(b"")
        self.assertNotChecked(*run(self.folder / "extracted", DESIGN_POINT), "dt_resistor_core.spice is empty")

    def test_zero_byte_design_point_fails(self):
        (self.folder / "design_point.toml").write_bytes(b"")
        self.assertNotChecked(*run(CASES / "clean", self.folder / "design_point.toml"), "design_point.toml is empty")

    def test_two_materials_fail(self):
        mixed = self.folder / "design_point.toml"
        mixed.write_text(DESIGN_POINT.read_text().replace('model = "sky130_fd_pr__res_xhigh_po"', 'model = "sky130_fd_pr__res_high_po"', 1))
        self.assertNotChecked(*run(CASES / "clean", mixed), "l/w only compares one material")

    def test_case_folder_is_there(self):
        self.assertGreater(len([path for path in CASES.iterdir() if path.is_dir()]), 40)


if __name__ == "__main__":
    unittest.main(verbosity=2)
