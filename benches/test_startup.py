"""The start-up's release, run on the built netlist of dt_startup alone."""

import unittest
from pathlib import Path

from test_benches import MODELS, BenchFailed as CaseFailed, read_figures as read, run_ngspice as run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches" / "startup_release"
NETLIST = ROOT / "build" / "spice" / "dt_startup.spice"

# widths of the pulls mx, mg and mr and of their diode md, from the start-up's document (um)
PULL_WIDTH = 10 + 5 + 2.5
DIODE_WIDTH = 0.42

# n6 and vctat at the operating point at tt, 27 C and 1.8 V
SENSE_HIGH = 0.54
VCTAT_HIGH = 0.68
LOW = 0.1

# The pulls sit at 0.8 V and md at its own gate voltage, so a pull carries a little more than its
# width ratio. The window still fails a ratio off by a factor of 2 either way.
RATIO_WINDOW = (0.7, 1.4)
RELEASED_NA = 1.0


def deck(case, sense, vctat):
    """The case with its levels set, the kit's models and the netlist after its title line."""
    title, body = (CASES / case).read_text().split("\n", 1)
    body = body.replace("SENSE_V", f"{sense}").replace("VCTAT_V", f"{vctat}")
    return f'{title}\n.lib "{MODELS}" tt\n.include "{NETLIST}"\n.temp 27\n{body}'


def check_on(pull_na, pull_up_na):
    """The pulls carry the pull-up's current times their width ratio to md."""
    expected = pull_up_na * PULL_WIDTH / DIODE_WIDTH
    ratio = pull_na / expected
    if not RATIO_WINDOW[0] <= ratio <= RATIO_WINDOW[1]:
        raise CaseFailed(f"pulls {pull_na:.1f} nA against {expected:.1f} nA expected, ratio {ratio:.2f}")
    return ratio


def check_released(pull_na, pull_up_na):
    """The pulls let go, and the pull-up's current still flows, now through ms and mv."""
    if abs(pull_na) >= RELEASED_NA:
        raise CaseFailed(f"pulls still sink {pull_na:.3g} nA")
    if pull_up_na < 1.0:
        raise CaseFailed(f"the pull-up carries only {pull_up_na:.3g} nA")


def release_case(sense, vctat):
    return read(run(deck("release.sp", sense, vctat)), ["pull_na", "pull_up_na", "en_v"])


@unittest.skipUnless(NETLIST.exists(), "build/spice/dt_startup.spice is built by make build")
class Release(unittest.TestCase):
    def test_sense_high_vctat_low_keeps_the_pulls_on(self):
        figures = release_case(SENSE_HIGH, LOW)
        check_on(figures["pull_na"], figures["pull_up_na"])
        self.assertGreater(figures["pull_na"], 100)

    def test_sense_low_vctat_high_keeps_the_pulls_on(self):
        figures = release_case(LOW, VCTAT_HIGH)
        check_on(figures["pull_na"], figures["pull_up_na"])
        self.assertGreater(figures["pull_na"], 10)

    def test_both_high_let_go(self):
        figures = release_case(SENSE_HIGH, VCTAT_HIGH)
        check_released(figures["pull_na"], figures["pull_up_na"])
        self.assertLess(figures["en_v"], 0.1)


class Checks(unittest.TestCase):
    def test_ratio_inside_the_window_passes(self):
        self.assertAlmostEqual(check_on(PULL_WIDTH / DIODE_WIDTH * 50 * 1.1, 50), 1.1)

    def test_half_and_twice_the_ratio_fail(self):
        for factor in (0.5, 2.0):
            with self.assertRaises(CaseFailed, msg=factor):
                check_on(PULL_WIDTH / DIODE_WIDTH * 50 * factor, 50)

    def test_just_past_each_end_of_the_window_fails(self):
        for factor in (RATIO_WINDOW[0] - 0.01, RATIO_WINDOW[1] + 0.01):
            with self.assertRaises(CaseFailed, msg=factor):
                check_on(PULL_WIDTH / DIODE_WIDTH * 50 * factor, 50)

    def test_a_pull_of_one_nanoamp_is_not_released(self):
        with self.assertRaises(CaseFailed):
            check_released(1.0, 50)
        check_released(0.99, 50)

    def test_released_with_a_dead_pull_up_fails(self):
        with self.assertRaises(CaseFailed):
            check_released(0.1, 0.5)


@unittest.skipUnless(NETLIST.exists(), "build/spice/dt_startup.spice is built by make build")
class BadInput(unittest.TestCase):
    def test_missing_pull_current_fails(self):
        log = run(deck("no_pull.sp", SENSE_HIGH, LOW))
        with self.assertRaises(CaseFailed):
            read(log, ["pull_na", "pull_up_na"])

    def test_garbled_pull_current_fails(self):
        log = run(deck("garbled.sp", SENSE_HIGH, LOW))
        with self.assertRaises(CaseFailed):
            read(log, ["pull_na", "pull_up_na"])


if __name__ == "__main__":
    unittest.main()
