"""Runs of a layout check on drawn cases and on bad inputs, shared by the checks' tests."""

import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Check:
    """A layout check under test: its script, its case folder, the cell it reads, its other options
    and the test's own way of drawing a case into a GDS file. The case folder is tests/cases/ and
    the check's name, or a folder inside that one."""

    def __init__(self, name, cell, arguments, draw_case, folder=None):
        self.name = name
        self.script = ROOT / "checks" / f"{name}.py"
        self.cases = ROOT / "tests" / "cases" / name
        if folder:
            self.cases = self.cases / folder
        self.cell = cell
        self.arguments = list(arguments)
        self.options = ["--cell", cell, *arguments]
        self.draw_case = draw_case

    def run(self, path, *options, python_flags=()):
        """Its exit status, its stdout, and its stdout and stderr together."""
        command = [sys.executable, *python_flags, str(self.script), str(path), *options]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        return result.returncode, result.stdout, result.stdout + result.stderr


def verdict(stdout):
    return stdout.strip().splitlines()[-1]


class TemporaryFolder:
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)


class CaseTests(TemporaryFolder):
    """Mixed into a TestCase that sets check; add_case_tests gives it a test for each case file."""

    def check_case(self, path):
        case = tomllib.loads(path.read_text())
        gds = self.folder / f"{self.check.cell}.gds"
        self.check.draw_case(case, gds)
        status, stdout, output = self.check.run(gds, *case.get("options", self.check.options))
        name = self.check.name
        self.assertIn(case["expect"], ("pass", "fail"))
        if case["expect"] == "pass":
            self.assertEqual(status, 0, output)
            self.assertEqual(verdict(stdout), f"{name}: PASS", output)
        else:
            self.assertIn(status, (1, 2), output)
            self.assertRegex(verdict(stdout), rf"^{name}: FAIL, (\d+ problems?|not checked)$", output)
            self.assertEqual(verdict(stdout).endswith("not checked"), status == 2, output)
        for text in case.get("says", []):
            self.assertIn(text, output)
        for text in case.get("never_says", []):
            self.assertNotIn(text, output)


def case_test(path):
    return lambda self: self.check_case(path)


def add_case_tests(test_class):
    for path in sorted(test_class.check.cases.glob("*.toml")):
        setattr(test_class, f"test_{path.stem}", case_test(path))


class InputTests(TemporaryFolder):
    """Mixed into a TestCase that sets check: files and arguments the check must refuse."""

    def setUp(self):
        super().setUp()
        self.whole = self.folder / "whole.gds"
        self.check.draw_case({}, self.whole)

    def assertNotChecked(self, status, stdout, output, says):
        self.assertEqual(status, 2, output)
        self.assertIn(says, output)
        self.assertEqual(verdict(stdout), f"{self.check.name}: FAIL, not checked", output)

    def test_case_folder_is_there(self):
        self.assertGreater(len(list(self.check.cases.glob("*.toml"))), 10)

    def test_missing_file_fails(self):
        self.assertNotChecked(*self.check.run(self.folder / "absent.gds", *self.check.options), "no such file")

    def test_garbled_file_fails(self):
        garbled = self.folder / "garbled.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        self.assertNotChecked(*self.check.run(garbled, *self.check.options), "not a readable GDS")

    def test_truncated_file_fails(self):
        cut = self.folder / "cut.gds"
        cut.write_bytes(self.whole.read_bytes()[: self.whole.stat().st_size // 2])
        self.assertNotChecked(*self.check.run(cut, *self.check.options), "not a readable GDS")

    def test_other_cell_name_fails(self):
        options = ["--cell", "dt_other", *self.check.arguments]
        self.assertNotChecked(*self.check.run(self.whole, *options), "has no cell dt_other")

    def test_python_without_klayout_fails(self):
        # -S keeps site-packages, where klayout is installed, off the path
        self.assertNotChecked(*self.check.run(self.whole, *self.check.options, python_flags=["-S"]), "has no klayout module")
