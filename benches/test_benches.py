"""Bench decks run on stand-in cells whose answers are known."""

import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MIRROR_DECK = ROOT / "benches" / "mirror.sp"
CASES = ROOT / "tests" / "cases" / "benches"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

OUTPUTS = ["out_a", "out_b", "out_c", "out_d", "out_e"]
MIRROR_FIGURES = ["gate_v", "rout_c_mohm", *(f"{name}_error_pct" for name in OUTPUTS), "ab_error_pct", "gate_shift_uv", "unit_gm_id"]

# core's PTAT current and node voltage
CURRENT_TABLE = {-40: 0.74e-6, 27: 0.95e-6, 125: 1.26e-6}
LEVEL_TABLE = {-40: 0.80, 27: 0.68, 125: 0.49}

# stand-in outputs as (current source, resistor from vdd)
STAND_INS = {
    "mirror_b_below_a": {
        "out_a": (1.00e-6, None), "out_b": (0.98e-6, None), "out_c": (1.02e-6, 200e6),
        "out_d": (1.04e-6, None), "out_e": (0.95e-6, None),
    },
    "mirror_b_above_a": {
        "out_a": (0.96e-6, None), "out_b": (1.03e-6, None), "out_c": (0.99e-6, 50e6),
        "out_d": (1.00e-6, None), "out_e": (1.01e-6, None),
    },
    "mirror_level_probe": {
        "out_a": (1.00e-6, None), "out_b": (0.0, 1e6), "out_c": (1.00e-6, 100e6),
        "out_d": (1.00e-6, None), "out_e": (1.00e-6, None),
    },
    "mirror_slow_node": {
        "out_a": (1.00e-6, None), "out_b": (1.00e-6, None), "out_c": (1.00e-6, 100e6),
        "out_d": (1.00e-6, None), "out_e": (1.00e-6, None),
    },
}

# current that a stand-in draws from the gate line once settled
GATE_LOADS = {"mirror_slow_node": 0.1e-6}

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                        r"^too (few|many) parameters|^warning from checkvalid", re.I | re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


class BenchFailed(Exception):
    pass


def model_cards(section="tt"):
    """The cards of one section of the kit's library, with whole paths."""
    # ngspice reads every section of the library for a .lib line, which costs seconds a run.
    body = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", MODELS.read_text())[1]
    cards = [line for line in body.splitlines() if line.startswith(".")]
    return [re.sub(r"^\.include (\S+)", lambda match: f".include {MODELS.parent / match[1]}", card) for card in cards]


def run_ngspice(deck):
    with tempfile.TemporaryDirectory(prefix="bench-run-") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    errors = [match.group(0) for match in ERROR_LINE.finditer(log)]
    if done.returncode != 0 or errors:
        raise BenchFailed(f"ngspice exit code {done.returncode}, {errors[:3]}\n{log[-2000:]}")
    return log


def run_mirror_bench(stand_in, temp, vdd, deck=None):
    """The bench's figures, with the models, temperature and supply given as signoff gives them."""
    deck = deck or MIRROR_DECK.read_text()
    body = deck.split("\n", 1)[1]
    header = [
        f"* mirror bench on {stand_in} at {temp} C, {vdd} V",
        *model_cards(),
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {CASES / (stand_in + '.spice')}",
    ]
    log = run_ngspice("\n".join(header) + "\n" + body)
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(log)}
    missing = [name for name in MIRROR_FIGURES if name not in figures]
    if missing:
        raise BenchFailed(f"no figure {', '.join(missing)}\n{log[-2000:]}")
    return figures


def diode_voltages(temp, vdd, currents):
    """Gate voltage of a lone unit diode at each current."""
    steps = "\n".join(f"alter ibias dc = {current!r}\nop\nprint v(gate)" for current in currents)
    cards = "\n".join(model_cards())
    deck = f"""* unit diode at {temp} C
{cards}
.temp {temp}
vsupply vdd 0 {vdd}
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=15 nf=4
ibias gate 0 1u
.options gmin=1e-12 reltol=1e-6
.control
{steps}
.endc
.end
"""
    return [float(value) for value in re.findall(r"(?m)^v\(gate\) = (\S+)$", run_ngspice(deck))]


def ptat_current(temp):
    return 0.95e-6 * (temp + 273.15) / 300.15


def output_level(temp):
    points = sorted(LEVEL_TABLE.items())
    for (low, low_level), (high, high_level) in zip(points, points[1:]):
        if temp <= high or high == points[-1][0]:
            return low_level + (temp - low) * (high_level - low_level) / (high - low)


def expected_figures(stand_in, temp, vdd):
    level = output_level(temp)
    currents = {}
    for name, (source, resistor) in STAND_INS[stand_in].items():
        currents[name] = source + ((vdd - level) / resistor if resistor else 0.0)
    mean = sum(currents.values()) / len(currents)
    figures = {f"{name}_error_pct": (current / mean - 1) * 100 for name, current in currents.items()}
    figures["ab_error_pct"] = (currents["out_b"] / currents["out_a"] - 1) * 100
    figures["rout_c_mohm"] = STAND_INS[stand_in]["out_c"][1] / 1e6
    return figures


class MirrorBench(unittest.TestCase):

    def check_figures(self, stand_in, temp, vdd):
        figures = run_mirror_bench(stand_in, temp, vdd)
        for name, value in expected_figures(stand_in, temp, vdd).items():
            with self.subTest(figure=name):
                if name == "rout_c_mohm":
                    self.assertAlmostEqual(figures[name] / value, 1, delta=1e-6)
                else:
                    self.assertAlmostEqual(figures[name], value, delta=1e-4)
        with self.subTest(figure="unit_gm_id"):
            # gm/ID of a MOS device lies below 1/UT, its weak-inversion bound, whatever its size
            thermal_voltage = 8.617333e-5 * (temp + 273.15)
            self.assertTrue(0 < figures["unit_gm_id"] < 1 / thermal_voltage, figures["unit_gm_id"])
        with self.subTest(figure="gate_shift_uv"):
            load = GATE_LOADS.get(stand_in, 0)
            settled, bare = diode_voltages(temp, vdd, [ptat_current(temp) + load, ptat_current(temp)])
            self.assertAlmostEqual(figures["gate_shift_uv"], abs(settled - bare) * 1e6, delta=5)
        return figures

    def test_b_below_a(self):
        figures = self.check_figures("mirror_b_below_a", 27, 1.8)
        self.assertAlmostEqual(figures["ab_error_pct"], -2.0, delta=1e-4)

    def test_b_above_a(self):
        figures = self.check_figures("mirror_b_above_a", -40, 1.4)
        self.assertAlmostEqual(figures["ab_error_pct"], 1.03 / 0.96 * 100 - 100, delta=1e-4)

    def test_unequal_outputs_at_125(self):
        self.check_figures("mirror_b_above_a", 125, 1.95)

    def test_bias_and_level_follow_temperature(self):
        for temp, vdd in ((-40, 1.4), (27, 1.8), (125, 1.95)):
            with self.subTest(temp=temp):
                figures = self.check_figures("mirror_level_probe", temp, vdd)

                # output level from out_b's resistor
                current_b = 1e-6 * (1 + figures["ab_error_pct"] / 100)
                level = vdd - 1e6 * current_b
                self.assertAlmostEqual(level / LEVEL_TABLE[temp], 1, delta=0.01)

                # forced current from the diode's voltage
                # A pfet diode's gate falls as its current rises, so the 1% band runs from the higher current.
                nominal = CURRENT_TABLE[temp]
                exact, high, low = diode_voltages(temp, vdd, [ptat_current(temp), 1.01 * nominal, 0.99 * nominal])
                self.assertAlmostEqual(figures["gate_v"], exact, delta=20e-6)
                self.assertTrue(high < figures["gate_v"] < low, (high, figures["gate_v"], low))

    def test_level_between_table_temperatures(self):
        figures = self.check_figures("mirror_level_probe", 60, 1.8)
        level = 1.8 - 1e6 * 1e-6 * (1 + figures["ab_error_pct"] / 100)
        self.assertAlmostEqual(level, 0.68 - 33 * 0.19 / 98, delta=1e-6)

    def test_currents_and_gate_shift_from_the_settled_point(self):
        figures = self.check_figures("mirror_slow_node", 27, 1.8)
        self.assertGreater(figures["gate_shift_uv"], 1000)

    def test_missing_output_fails(self):
        with self.assertRaises(BenchFailed):
            run_mirror_bench("mirror_missing_output", 27, 1.8)

    def test_garbled_netlist_fails(self):
        with self.assertRaises(BenchFailed):
            run_mirror_bench("mirror_garbled", 27, 1.8)

    def test_missing_figure_fails(self):
        deck = MIRROR_DECK.read_text()
        without = re.sub(r"(?m)^print rout_c_mohm\n", "", deck)
        self.assertNotEqual(without, deck)
        with self.assertRaisesRegex(BenchFailed, "no figure rout_c_mohm"):
            run_mirror_bench("mirror_b_below_a", 27, 1.8, deck=without)


if __name__ == "__main__":
    unittest.main()
