"""Bench decks run on stand-in cells whose answers are known."""

import cmath
import importlib.util
import math
import os
import re
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MIRROR_DECK = ROOT / "benches" / "mirror.sp"
LOOP_DECK = ROOT / "benches" / "opamp_loop.sp"
MISMATCH_DECK = ROOT / "benches" / "opamp_mismatch.sp"
LINE_DECK = ROOT / "benches" / "opamp_line.sp"
START_DECK = ROOT / "benches" / "opamp_start.sp"
CARD_DECK = ROOT / "benches" / "opamp_card.sp"
CROSSING_DECK = ROOT / "benches" / "startup_loop.sp"
STARTUP_DECK = ROOT / "benches" / "startup.sp"
CURRENT_DECK = ROOT / "benches" / "current.sp"
TEMP_DECK = ROOT / "benches" / "temp.sp"
SUPPLY_DECK = ROOT / "benches" / "supply.sp"
CARD_SCRIPT = ROOT / "benches" / "card_tc.py"
LOOP_BREAK_SCRIPT = ROOT / "doc" / "figures" / "loop_break.py"
CASES = ROOT / "tests" / "cases" / "benches"
REFERENCE = ROOT / "signoff" / "reference.toml"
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
    "mirror_gate_just_past": {
        "out_a": (1.00e-6, None), "out_b": (1.00e-6, None), "out_c": (0.99e-6, 112e6),
        "out_d": (1.00e-6, None), "out_e": (1.00e-6, None),
    },
    "mirror_gate_just_inside": {
        "out_a": (1.00e-6, None), "out_b": (1.00e-6, None), "out_c": (0.99e-6, 112e6),
        "out_d": (1.00e-6, None), "out_e": (1.00e-6, None),
    },
    "mirror_rout_just_past": {
        "out_a": (1.00e-6, None), "out_b": (1.00e-6, None), "out_c": (0.9887e-6, 99e6),
        "out_d": (1.00e-6, None), "out_e": (1.00e-6, None),
    },
    "mirror_rout_just_inside": {
        "out_a": (1.00e-6, None), "out_b": (1.00e-6, None), "out_c": (0.9887e-6, 101e6),
        "out_d": (1.00e-6, None), "out_e": (1.00e-6, None),
    },
    "mirror_errors_past_a_c_high": {
        "out_a": (1.0101e-6, None), "out_b": (0.9899e-6, None), "out_c": (1.0001e-6, 112e6),
        "out_d": (0.9899e-6, None), "out_e": (1.00e-6, None),
    },
    "mirror_errors_past_b_d_high": {
        "out_a": (0.9899e-6, None), "out_b": (1.0101e-6, None), "out_c": (0.99e-6, 112e6),
        "out_d": (1.0101e-6, None), "out_e": (0.9899e-6, None),
    },
    "mirror_errors_past_e_high": {
        "out_a": (1.00e-6, None), "out_b": (1.00e-6, None), "out_c": (0.9799e-6, 112e6),
        "out_d": (1.00e-6, None), "out_e": (1.0101e-6, None),
    },
    "mirror_errors_inside_a_c_high": {
        "out_a": (1.0099e-6, None), "out_b": (0.9901e-6, None), "out_c": (0.9999e-6, 112e6),
        "out_d": (0.9901e-6, None), "out_e": (1.00e-6, None),
    },
    "mirror_errors_inside_b_d_high": {
        "out_a": (0.9901e-6, None), "out_b": (1.0099e-6, None), "out_c": (0.99e-6, 112e6),
        "out_d": (1.0099e-6, None), "out_e": (0.9901e-6, None),
    },
    "mirror_errors_inside_e_high": {
        "out_a": (1.00e-6, None), "out_b": (1.00e-6, None), "out_c": (0.9801e-6, 112e6),
        "out_d": (1.00e-6, None), "out_e": (1.0099e-6, None),
    },
}

# gate line that a stand-in holds with its own source
GATE_HOLDS = {"mirror_gate_just_past": 0.099, "mirror_gate_just_inside": 0.101}

# outputs of each error stand-in above the mean and below it
ERROR_CASES = {"a_c_high": ("ac", "bd"), "b_d_high": ("bd", "ae"), "e_high": ("e", "c")}

# figures of the mirror that rows of the reference limit
MIRROR_LIMITED = {"gate_v", "rout_c_mohm", *(f"{name}_error_pct" for name in OUTPUTS)}

# A stand-in just past or just inside a row lies within this fraction of its limit.
NEAR = 0.02

# current that a stand-in draws from the gate line once settled
GATE_LOADS = {"mirror_slow_node": 0.1e-6}

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                        r"^too (few|many) parameters|^warning from checkvalid", re.I | re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


class BenchFailed(Exception):
    pass


def named_rows(bench, reference=None):
    """Limits of a bench's rows in the reference, as (figure, min, max) by row name."""
    rows = {}
    config = tomllib.loads(reference or REFERENCE.read_text())
    specs = list(config.get("spec", []))
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    for spec in specs:
        name, _, figure = spec["figure"].partition(".")
        # a row over mismatch samples judges a statistic, not each run's figure
        if name == bench and "samples" not in spec:
            rows[spec["name"]] = (figure, spec.get("min"), spec.get("max"))
    return rows


def bench_rows(bench, reference=None):
    """Limits of a bench's rows in the reference, as (min, max) by figure."""
    rows = {}
    for figure, low, high in named_rows(bench, reference).values():
        # A second row on a figure would go unchecked here, so it is refused.
        if figure in rows:
            raise BenchFailed(f"two rows of {bench} judge {figure}")
        rows[figure] = (low, high)
    return rows


def room(row, value):
    """Least room of a figure to its row's limits, each as a fraction of its limit; below zero when past."""
    low, high = row
    rooms = []
    if low is not None:
        rooms.append((value - low) / abs(low))
    if high is not None:
        rooms.append((high - value) / abs(high))
    return min(rooms)


def model_cards(section="tt"):
    """The cards of one section of the kit's library, with whole paths."""
    # ngspice reads every section of the library for a .lib line, which costs seconds a run.
    body = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", MODELS.read_text())[1]
    cards = [line for line in body.splitlines() if line.startswith(".")]
    return [re.sub(r"^\.include (\S+)", lambda match: f".include {MODELS.parent / match[1]}", card) for card in cards]


def run_ngspice(deck, collect=None):
    """The log of a run, and with collect, also what collect reads from the run's folder."""
    with tempfile.TemporaryDirectory(prefix="bench-run-") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        log = done.stdout + done.stderr
        errors = [match.group(0) for match in ERROR_LINE.finditer(log)]
        if done.returncode != 0 or errors:
            raise BenchFailed(f"ngspice exit code {done.returncode}, {errors[:3]}\n{log[-2000:]}")
        if collect is None:
            return log
        return log, collect(Path(folder))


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
    return read_figures(log, MIRROR_FIGURES)


def read_figures(log, wanted):
    """Every "name = number" line of a log; each wanted figure must be there, and finite."""
    figures = {}
    for name, value in FIGURE_LINE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchFailed(f"{name} = {value} is no number\n{log[-2000:]}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchFailed(f"no figure {', '.join(missing)}\n{log[-2000:]}")
    broken = [name for name in wanted if not math.isfinite(figures[name])]
    if broken:
        raise BenchFailed(f"figure {', '.join(broken)} is not finite")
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

    @classmethod
    def setUpClass(cls):
        cls.rows = bench_rows("mirror")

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

    # rows of the reference

    def check_rows(self, stand_in, past=(), near=()):
        """The stand-in's figures against every row: just past those in past, just inside those in near."""
        figures = self.check_figures(stand_in, 27, 1.8)
        if stand_in in GATE_HOLDS:
            self.assertAlmostEqual(figures["gate_v"], GATE_HOLDS[stand_in], delta=1e-9)
        for name in sorted(MIRROR_LIMITED):
            with self.subTest(stand_in=stand_in, row=name):
                left = room(self.rows[name], figures[name])
                if name in past:
                    self.assertTrue(-NEAR < left < 0, (figures[name], self.rows[name]))
                elif name in near:
                    self.assertTrue(0 < left < NEAR, (figures[name], self.rows[name]))
                else:
                    self.assertGreaterEqual(left, 0, (figures[name], self.rows[name]))
        return figures

    def test_every_limited_figure_has_its_row(self):
        self.assertEqual(MIRROR_LIMITED - set(self.rows), set())

    def test_reference_without_a_row_misses_it(self):
        reference = REFERENCE.read_text()
        cut = re.sub(r'(?ms)^\[\[spec\]\]\nname = "mirror_rout"\n.*?(?=^\[\[)', "", reference)
        self.assertNotEqual(cut, reference)
        self.assertEqual(MIRROR_LIMITED - set(bench_rows("mirror", cut)), {"rout_c_mohm"})

    def test_second_row_on_a_figure_fails(self):
        reference = REFERENCE.read_text() + '\n[[spec]]\nname = "mirror_gate_high"\nfigure = "mirror.gate_v"\nmin = 0.2\n'
        with self.assertRaisesRegex(BenchFailed, "two rows of mirror judge gate_v"):
            bench_rows("mirror", reference)

    def test_gate_just_past_its_row(self):
        self.check_rows("mirror_gate_just_past", past={"gate_v"})

    def test_gate_just_inside_its_row(self):
        self.check_rows("mirror_gate_just_inside", near={"gate_v"})

    def test_rout_just_past_its_row(self):
        self.check_rows("mirror_rout_just_past", past={"rout_c_mohm"})

    def test_rout_just_inside_its_row(self):
        self.check_rows("mirror_rout_just_inside", near={"rout_c_mohm"})

    def check_errors(self, side):
        """The error stand-ins on one side of their rows, which between them take every output past both limits."""
        ends = set()
        for case, (above, below) in ERROR_CASES.items():
            stand_in = f"mirror_errors_{side}_{case}"
            signs = {f"out_{output}_error_pct": sign for outputs, sign in ((above, 1), (below, -1)) for output in outputs}
            figures = self.check_rows(stand_in, **{"past" if side == "past" else "near": set(signs)})
            for name, sign in signs.items():
                with self.subTest(stand_in=stand_in, figure=name):
                    self.assertGreater(sign * figures[name], 0)
                ends.add((name, sign))
        self.assertEqual(ends, {(f"{name}_error_pct", sign) for name in OUTPUTS for sign in (1, -1)})

    def test_output_errors_just_past_their_rows(self):
        self.check_errors("past")

    def test_output_errors_just_inside_their_rows(self):
        self.check_errors("inside")


# figures that each block of the op-amp's benches prints
BLOCK_FIGURES = {
    "operating_point": ["gate_v", "tail_v", "pair_v", "offset_mv", "vref", "op_fallback"],
    "loop_gain": ["loop_gain_db", "unity_hz", "phase_margin_deg", "gate_bus_pf"],
    "line_regulation": ["line_moved_uv", "line_reg_mv_per_v", "line_offset_mv"],
    "settling": ["settle_us"],
    "agreement": ["op_agreement_uv"],
    "startup": ["startup_fire_us", "startup_idd_na", "startup_leak_na"],
    "crossings": ["crossings_down", "crossings_up", "crossing_down_v", "crossing_up_v"],
    "reference_operating_point": ["vref_op", "balance_mv", "op_fallback"],
    "current": ["idd_ua", "vref_moved_uv"],
    "temperature_points": ["tc_ppm", "vref_min", "vref_max", "balance_mv"],
    "supply_points": ["vref_shift_pct", "line_reg_mv_per_v", "vref_shift_1v2_pct", "balance_mv", "balance_1v2_mv"],
}

# every op-amp bench, with the blocks that it runs
BENCH_BLOCKS = {
    LOOP_DECK: ["operating_point", "loop_gain"],
    MISMATCH_DECK: ["operating_point"],
    LINE_DECK: ["operating_point", "line_regulation"],
    START_DECK: ["operating_point", "settling", "agreement", "startup"],
    CARD_DECK: ["operating_point", "loop_gain", "settling"],
    CROSSING_DECK: ["crossings"],
}

# the reference block's benches, with the blocks that they run
REFERENCE_BLOCKS = {
    STARTUP_DECK: ["reference_operating_point", "settling"],
    CURRENT_DECK: ["reference_operating_point", "current"],
    TEMP_DECK: ["temperature_points"],
    SUPPLY_DECK: ["supply_points"],
}

# the temperature bench's points, and the supply bench's from 1.4 V up with 1.2 V last
TEMPERATURES = [-40 + 15 * step for step in range(12)]
SUPPLIES = [round(1.4 + 0.05 * step, 9) for step in range(12)] + [1.2]

# the benches' cold-start ramp, the ends of the supply sweep and its step
SUPPLY_RAMP = 10e-6
SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP = 1.4, 1.95, 0.05

# the start-up's instance and the 0 V sources that read its currents, in every op-amp bench
START_UP_LINES = [
    "vstartup vdd startup_vdd 0",
    "xstartup startup_vdd 0 vctat xop.n6 pull_gate pull_x pull_d1 dt_startup",
    "vpull_gate gl pull_gate 0",
    "vpull_x xop.x pull_x 0",
    "vpull_d1 xop.d1 pull_d1 0",
]

# cases on which a bench gives a wrong answer; they stay in as expected failures, with the reason
KNOWN_MISSES = {
    "LineBench": {
        # The sweep's points lie 50 mV apart, so a peak of vref between two of them is missed.
        "test_peak_between_sweep_points",
    },
    "CrossingBench": {
        # The sweep steps by about 100 mV and goes finer only where a coarse step's ends differ in
        # sign, so two crossings inside one coarse step are missed.
        "test_two_crossings_inside_one_coarse_step",
    },
}


def bench_block(bench, name):
    found = re.search(rf"(?ms)^\* block {name}\n(.*?)^\* end block {name}$", bench)
    if not found:
        raise BenchFailed(f"no block {name} in the bench")
    return found[1]


def case_path(deck, case):
    return CASES / deck.stem / f"{case}.spice"


def case_text(deck, case):
    return case_path(deck, case).read_text()


def run_case(deck, case, bench=None):
    """A case deck with the bench's blocks in place of its placeholders, and the figures it prints."""
    bench = bench or deck.read_text()
    text = case_text(deck, case)
    blocks = re.findall(r"(?m)^\* bench block (\w+)$", text)
    run = re.sub(r"(?m)^\* bench block (\w+)\n", lambda match: bench_block(bench, match[1]), text)
    log = run_ngspice(run)
    return read_figures(log, [name for block in blocks for name in BLOCK_FIGURES[block]])


def run_loop_case(case, bench=None):
    return run_case(LOOP_DECK, case, bench)


def sweep_supplies():
    """The supplies of the line block's sweep, from its start, stop and step."""
    block = bench_block(LINE_DECK.read_text(), "line_regulation")
    low, step, count = re.search(r"(?m)^let sweep_supply = (\S+) \+ (\S+)\*vector\((\d+)\)$", block).groups()
    return [round(float(low) + float(step) * n, 9) for n in range(int(count))]


def case_params(case, deck=LOOP_DECK):
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", case_text(deck, case))}


def stand_in_parts(params, frequency):
    """The stand-in's forward transconductance to the gate line, the bus's admittance and the
    gate line's own admittance."""
    omega = 2 * math.pi * frequency
    forward = params["gain"] * params["gout"] / (1 + 1j * omega * params["rcore"] * params["ccore"])
    bus = 1j * omega * params["cgate"] + 1 / params.get("rleak", math.inf)
    line = 1 / params["rout"] + 1j * omega * params["cout"]
    return forward, bus, line


def stand_in_loop(params, frequency):
    """Loop gain of the stand-in, with the bus loading the gate line."""
    forward, bus, line = stand_in_parts(params, frequency)
    return forward / (line + bus)


def voltage_injection(params, frequency):
    """What a voltage injection alone reads on the stand-in: the bus's current counts as gain."""
    forward, bus, line = stand_in_parts(params, frequency)
    return (forward + bus) / line


def two_pole_loop(params, loop=stand_in_loop):
    """Gain at 10 Hz, unity frequency, phase margin and gate bus of the stand-in loop."""
    low, high = 10.0, 100e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(params, middle)) > 1 else (low, middle)
    return {
        "loop_gain_db": 20 * math.log10(abs(loop(params, 10))),
        "unity_hz": low,
        "phase_margin_deg": 180 + math.degrees(cmath.phase(loop(params, low))),
        "gate_bus_pf": params["cgate"] * 1e12,
    }


def line_figures(params):
    """Peak-to-peak of the stand-in's vref over the whole sweep range, and its largest offset."""
    peak = min(max(params["peak"], SWEEP_LOW), SWEEP_HIGH)
    levels = [params["base"] - params["slope"] * abs(vdd - params["peak"]) for vdd in (SWEEP_LOW, SWEEP_HIGH, peak)]
    return {
        "line_reg_mv_per_v": (max(levels) - min(levels)) / (SWEEP_HIGH - SWEEP_LOW) * 1000,
        "line_offset_mv": max(abs(params["offset_low_mv"]), abs(params["offset_high_mv"])),
    }


def last_entry_us(case):
    """Where the case's PWL vref last enters the 1% band: 300 if it ends outside, 0 if it never leaves."""
    text = case_text(START_DECK, case)
    centre = float(re.search(r"(?m)^set vref_dc = (\S+)$", text)[1])
    values = [float(value) for value in re.search(r"(?m)^vvref vref 0 pwl\(([^)]*)\)", text)[1].split()]
    points = list(zip(values[::2], values[1::2]))
    band = 0.01 * centre

    def excess(level):
        return abs(level - centre) - band

    if excess(points[-1][1]) > 0:
        return 300.0
    entry = 0.0
    for (start, before), (end, after) in zip(points, points[1:]):
        if excess(before) > 0 and excess(after) <= 0:
            edge = centre + math.copysign(band, before - centre)
            entry = (start + (end - start) * (before - edge) / (before - after)) * 1e6
    return entry


# current sources of the start cases that stand in for the start-up's pull terminals
PULL_SOURCES = ["ipull_gate", "ipull_x", "ipull_d1"]


def pwl_points(case, source):
    """The (time, value) corners of a PWL source of a start case."""
    values = [float(value) for value in re.search(rf"(?m)^{source} \S+ \S+ pwl\(([^)]*)\)", case_text(START_DECK, case))[1].split()]
    return list(zip(values[::2], values[1::2]))


def pwl_at(points, time):
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before + (after - before) * (time - start) / (end - start)
    return points[-1][1]


def pwl_mean(points, start, end):
    """Mean of a PWL function from start to end, by its exact integral."""
    corners = sorted({start, end, *(time for time, _ in points if start < time < end)})
    area = sum((pwl_at(points, low) + pwl_at(points, high)) / 2 * (high - low) for low, high in zip(corners, corners[1:]))
    return area / (end - start)


def first_reach_us(case, level=100e-9):
    """Where the summed pulls of a start case first reach the level, in us; 300 if never."""
    pulls = [pwl_points(case, name) for name in PULL_SOURCES]
    corners = sorted({time for points in pulls for time, _ in points})
    for start, end in zip(corners, corners[1:]):
        before = sum(pwl_at(points, start) for points in pulls)
        after = sum(pwl_at(points, end) for points in pulls)
        if after >= level > before:
            return (start + (end - start) * (level - before) / (after - before)) * 1e6
    return 300.0


def start_figures(case):
    """The start block's figures of a case, from its PWL sources: means over the last 20 us."""
    supply = pwl_points(case, "istartup")
    leaks = [abs(pwl_mean(pwl_points(case, name), 280e-6, 300e-6)) for name in PULL_SOURCES]
    return {
        "startup_fire_us": first_reach_us(case),
        "startup_idd_na": pwl_mean(supply, 280e-6, 300e-6) * 1e9,
        "startup_leak_na": max(leaks) * 1e9,
    }


def run_card(case_header, deck, temp="-40", environment=None):
    """card_tc.py on a probe deck after one of the card's header cases; its exit code, output and figures."""
    with tempfile.TemporaryDirectory(prefix="card-run-") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        header = case_path(CARD_DECK, case_header).read_text()
        header = header.replace("PDK_ROOT", str(MODELS.parents[3])).replace("CASE_DIR", str(CASES / CARD_DECK.stem))
        Path(folder, "header.spice").write_text(header)
        told = {
            "SIGNOFF_HEADER": str(Path(folder, "header.spice")),
            "SIGNOFF_NETLIST": str(case_path(CARD_DECK, "no_cells")),
            "SIGNOFF_DIR": folder,
            "SPICE_USERINIT_DIR": folder,
        }
        if temp is not None:
            told["SIGNOFF_TEMP"] = temp
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | told | (environment or {})
        environment = {key: value for key, value in environment.items() if value is not None}
        done = subprocess.run(["python3", str(CARD_SCRIPT), str(CASES / CARD_DECK.stem / deck)], capture_output=True,
                              text=True, env=environment, timeout=600)
    figures = {}
    for name, value in FIGURE_LINE.findall(done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = math.nan
    return done.returncode, done.stdout + done.stderr, figures


class LoopBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = bench_rows("opamp_loop")

    def holds(self, name, value):
        low, high = self.rows[name]
        return (low is None or value >= low) and (high is None or value <= high)

    def test_every_limited_figure_has_its_row(self):
        limited = {"gate_v", "tail_v", "pair_v", "offset_mv", "vref", "loop_gain_db", "phase_margin_deg"}
        self.assertEqual(limited - set(self.rows), set())

    # operating point

    def test_operating_point_inside_every_row(self):
        figures = run_loop_case("op_nominal")
        params = case_params("op_nominal") | {"op_fallback": 0}
        for name in BLOCK_FIGURES["operating_point"]:
            with self.subTest(figure=name):
                self.assertAlmostEqual(figures[name], params[name], delta=1e-9)
                if name in self.rows:
                    self.assertTrue(self.holds(name, figures[name]), figures[name])

    def test_operating_point_just_past_each_row(self):
        cases = {"op_gate_low": "gate_v", "op_tail_low": "tail_v", "op_pair_low": "pair_v",
                 "op_offset_high": "offset_mv", "op_offset_low": "offset_mv", "op_vref_low": "vref", "op_vref_high": "vref"}
        for case, past in cases.items():
            with self.subTest(case=case):
                figures = run_loop_case(case)
                params = case_params(case) | {"op_fallback": 0}
                for name in BLOCK_FIGURES["operating_point"]:
                    self.assertAlmostEqual(figures[name], params[name], delta=1e-9)
                    if name in self.rows:
                        self.assertEqual(self.holds(name, figures[name]), name != past, name)

    def test_plain_operating_point_kept(self):
        self.assertEqual(run_loop_case("op_nominal")["op_fallback"], 0)

    def test_fallback_keeps_what_it_finds(self):
        # Both stand-ins are static, so the transient from zero finds the same point, which must
        # still fail its row.
        for case, name in (("op_offset_large", "offset_mv"), ("op_vref_false", "vref")):
            with self.subTest(case=case):
                figures = run_loop_case(case)
                self.assertEqual(figures["op_fallback"], 1)
                self.assertAlmostEqual(figures[name], case_params(case)[name], delta=1e-9)
                self.assertFalse(self.holds(name, figures[name]))

    def test_missing_tail_fails(self):
        with self.assertRaises(BenchFailed):
            run_loop_case("op_missing_tail")

    def test_garbled_case_fails(self):
        with self.assertRaises(BenchFailed):
            run_loop_case("op_garbled")

    def test_bench_without_a_block_end_fails(self):
        bench = LOOP_DECK.read_text()
        cut = bench.replace("* end block operating_point\n", "")
        self.assertNotEqual(cut, bench)
        with self.assertRaisesRegex(BenchFailed, "no block operating_point"):
            run_loop_case("op_nominal", bench=cut)

    # loop gain

    def check_loop(self, case):
        figures = run_loop_case(case)
        expected = two_pole_loop(case_params(case))
        self.assertAlmostEqual(figures["loop_gain_db"], expected["loop_gain_db"], delta=1e-3)
        self.assertAlmostEqual(figures["unity_hz"] / expected["unity_hz"], 1, delta=5e-3)
        self.assertAlmostEqual(figures["phase_margin_deg"], expected["phase_margin_deg"], delta=0.1)
        self.assertAlmostEqual(figures["gate_bus_pf"] / expected["gate_bus_pf"], 1, delta=1e-4)
        return figures, expected

    def test_loop_inside_its_rows(self):
        figures, expected = self.check_loop("loop_nominal")
        # a voltage injection alone would read a margin several degrees too high here
        alone = two_pole_loop(case_params("loop_nominal"), voltage_injection)
        self.assertGreater(alone["phase_margin_deg"] - expected["phase_margin_deg"], 5)
        self.assertTrue(self.holds("loop_gain_db", figures["loop_gain_db"]))
        self.assertTrue(self.holds("phase_margin_deg", figures["phase_margin_deg"]))

    def test_margin_just_below_its_row(self):
        figures, expected = self.check_loop("loop_margin_low")
        self.assertTrue(59.5 < expected["phase_margin_deg"] < 60, expected)
        self.assertFalse(self.holds("phase_margin_deg", figures["phase_margin_deg"]))
        self.assertTrue(self.holds("loop_gain_db", figures["loop_gain_db"]))

    def test_gain_just_below_its_row(self):
        figures, expected = self.check_loop("loop_gain_low")
        self.assertTrue(29.9 < expected["loop_gain_db"] < 30, expected)
        self.assertFalse(self.holds("loop_gain_db", figures["loop_gain_db"]))
        self.assertTrue(self.holds("phase_margin_deg", figures["phase_margin_deg"]))

    def test_gate_bus_with_a_leak(self):
        self.check_loop("loop_gate_bus_leak")

    def test_loop_without_a_unity_crossing_fails_its_row(self):
        for case in ("loop_below_unity", "loop_above_unity"):
            with self.subTest(case=case):
                figures = run_loop_case(case)
                self.assertEqual(figures["unity_hz"], 0)
                self.assertEqual(figures["phase_margin_deg"], -180)
                self.assertFalse(self.holds("phase_margin_deg", figures["phase_margin_deg"]))

    def test_missing_gate_bus_fails(self):
        with self.assertRaises(BenchFailed):
            run_loop_case("loop_missing_gbus")

    def test_positive_feedback_fails_the_margin_row(self):
        params = case_params("loop_positive_feedback")
        negative = two_pole_loop(dict(params, gain=-params["gain"]))
        figures = run_loop_case("loop_positive_feedback")
        self.assertAlmostEqual(figures["phase_margin_deg"], negative["phase_margin_deg"] - 180, delta=0.1)
        self.assertFalse(self.holds("phase_margin_deg", figures["phase_margin_deg"]), figures)


class LineBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = bench_rows("opamp_line")

    def holds(self, name, value):
        low, high = self.rows[name]
        return (low is None or value >= low) and (high is None or value <= high)

    def test_every_limited_figure_has_its_row(self):
        self.assertEqual({"line_reg_mv_per_v", "line_offset_mv", "vref"} - set(self.rows), set())

    def check_line(self, case):
        figures = run_case(LINE_DECK, case)
        for name, value in line_figures(case_params(case, LINE_DECK)).items():
            self.assertAlmostEqual(figures[name], value, delta=1e-6, msg=name)
        return figures

    def test_line_rising_and_falling(self):
        rising = self.check_line("line_rising")
        falling = self.check_line("line_falling")
        self.assertAlmostEqual(rising["line_reg_mv_per_v"], falling["line_reg_mv_per_v"], delta=1e-6)

    def test_line_peak_in_the_middle(self):
        self.check_line("line_peak_middle")

    def test_peak_between_the_old_supply_points(self):
        # a peak at 1.7 V, which the earlier points at 1.6 and 1.8 V missed
        self.check_line("line_peak_between_points")

    def test_peak_between_sweep_points(self):
        self.check_line("line_peak_between_sweep_points")

    def test_sweep_spans_the_supply_range(self):
        supplies = sweep_supplies()
        self.assertEqual((supplies[0], supplies[-1]), (SWEEP_LOW, SWEEP_HIGH))
        self.assertEqual(supplies, sorted(supplies))
        self.assertLessEqual(max(high - low for low, high in zip(supplies, supplies[1:])), SWEEP_STEP + 1e-12)

    def test_sweep_meets_every_corner_supply(self):
        # The sweep's vref at the corner's own supply is held to the operating point's.
        limits = tomllib.loads((ROOT / "signoff" / "reference.limits.toml").read_text())
        for corner in limits["corner"]:
            with self.subTest(corner=corner["name"]):
                self.assertTrue(any(abs(supply - corner["vdd"]) < 1e-6 for supply in sweep_supplies()))

    def test_line_offset_around_its_row(self):
        self.assertFalse(self.holds("line_offset_mv", self.check_line("line_offset_past")["line_offset_mv"]))
        self.assertTrue(self.holds("line_offset_mv", self.check_line("line_offset_inside")["line_offset_mv"]))

    def test_line_around_its_row(self):
        self.assertFalse(self.holds("line_reg_mv_per_v", self.check_line("line_just_past")["line_reg_mv_per_v"]))
        self.assertTrue(self.holds("line_reg_mv_per_v", self.check_line("line_just_inside")["line_reg_mv_per_v"]))

    def test_sweep_from_the_operating_point(self):
        figures = self.check_line("line_rising")
        self.assertLess(figures["line_moved_uv"], 1e-3)

    def test_sweep_moved_from_the_operating_point(self):
        # vref_dc is set 10.5 uV and 9.5 uV away from the flat vref of 1.2 V, on either side
        for side in ("", "_above"):
            with self.subTest(side=side):
                past = run_case(LINE_DECK, f"line_moved_just_past{side}")
                self.assertAlmostEqual(past["line_moved_uv"], 10.5, delta=1e-3)
                self.assertEqual(past["line_reg_mv_per_v"], 1000)
                self.assertFalse(self.holds("line_reg_mv_per_v", past["line_reg_mv_per_v"]))
        for side in ("", "_below"):
            with self.subTest(side=side):
                inside = run_case(LINE_DECK, f"line_moved_just_inside{side}")
                self.assertAlmostEqual(inside["line_moved_uv"], 9.5, delta=1e-3)
                self.assertEqual(inside["line_reg_mv_per_v"], 0)

    def test_sweep_guard_reads_every_digit_of_the_operating_point(self):
        # The op's vref reaches the guard as a vector. Its string form holds six digits, 1.20001,
        # which would put the sweep 0.5 uV from it rather than 10.5 uV.
        text = case_text(LINE_DECK, "line_moved_just_past")
        self.assertIn('set vref_dc = "1.2000105"', text)
        self.assertIn("{$op_plot}.vref_dc", bench_block(LINE_DECK.read_text(), "line_regulation"))

    def test_supply_off_the_sweep_fails_its_row(self):
        figures = run_case(LINE_DECK, "line_supply_off_grid")
        self.assertEqual(figures["line_reg_mv_per_v"], 1000)
        self.assertFalse(self.holds("line_reg_mv_per_v", figures["line_reg_mv_per_v"]))

    def test_dead_sweep_fails_its_row(self):
        figures = run_case(LINE_DECK, "line_dead_sweep")
        # the whole vref of 1.2004 V at 1.8 V, lost
        self.assertAlmostEqual(figures["line_moved_uv"], 1.2004e6, delta=1)
        self.assertFalse(self.holds("line_reg_mv_per_v", figures["line_reg_mv_per_v"]))

    def test_dead_operating_point_taken_again(self):
        # A plain op lands on this stand-in's dead state. The fallback's transient from zero kicks
        # vref over its threshold at 1.8 V, and the supplies below 1.62 V stay dead.
        figures = run_case(LINE_DECK, "line_start_up_above_1v6")
        self.assertEqual(figures["op_fallback"], 1)
        self.assertAlmostEqual(figures["vref"], 1.2004, delta=1e-9)
        self.assertFalse(self.holds("line_reg_mv_per_v", figures["line_reg_mv_per_v"]))

    def test_sweep_points_start_from_zero(self):
        # A dead point is taken again from zero, where the step of vdd through ckick lifts vref,
        # which holds only if it passes the threshold.
        params = case_params("line_start_up_above_1v6", LINE_DECK)
        share = params["ckick"] / (params["ckick"] + params["cref"])
        levels = []
        for vdd in sweep_supplies():
            levels.append(params["base"] + params["slope"] * (vdd - SWEEP_LOW) if vdd * share > params["threshold"] else 0)
        figures = run_case(LINE_DECK, "line_start_up_above_1v6")
        self.assertAlmostEqual(figures["line_reg_mv_per_v"], (max(levels) - min(levels)) / 0.55 * 1000, delta=1e-3)

    def test_line_without_vb_fails(self):
        with self.assertRaises(BenchFailed):
            run_case(LINE_DECK, "line_missing_vb")


class StartBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = named_rows("opamp_start")

    def holds(self, row, value):
        _, low, high = self.rows[row]
        return (low is None or value >= low) and (high is None or value <= high)

    def test_every_row_on_its_figure(self):
        self.assertEqual({name: figure for name, (figure, _, _) in self.rows.items()}, {
            "opamp_settling": "settle_us",
            "opamp_settling_corner": "settle_us",
            "opamp_settling_1v2": "settle_us",
            "opamp_op_agreement": "op_agreement_uv",
            "opamp_vref_op": "vref",
            "startup_fire": "startup_fire_us",
            "startup_idd": "startup_idd_na",
            "startup_idd_tt": "startup_idd_na",
            "startup_leak": "startup_leak_na",
        })

    def check_start(self, case):
        figures = run_case(START_DECK, case)
        for name, value in start_figures(case).items():
            with self.subTest(case=case, figure=name):
                self.assertAlmostEqual(figures[name], value, delta=1e-6)
        return figures

    # settling

    def check_settling(self, case):
        figures = run_case(START_DECK, case)
        self.assertAlmostEqual(figures["settle_us"], last_entry_us(case), delta=0.05)
        return figures["settle_us"]

    def test_settling_inside_its_row(self):
        for case in ("settle_nominal", "settle_overshoot"):
            with self.subTest(case=case):
                self.assertTrue(self.holds("opamp_settling", self.check_settling(case)))

    def test_settling_just_past_its_row(self):
        settle = self.check_settling("settle_late")
        self.assertTrue(100 < last_entry_us("settle_late") < 101)
        self.assertFalse(self.holds("opamp_settling", settle))

    def test_settling_never_entering(self):
        settle = self.check_settling("settle_never")
        self.assertEqual(settle, 300)
        self.assertFalse(self.holds("opamp_settling", settle))

    def test_settling_never_leaving(self):
        self.assertEqual(self.check_settling("settle_inside"), 0)

    def test_last_of_two_excursions(self):
        late_small = self.check_settling("settle_large_then_small")
        late_large = self.check_settling("settle_small_then_large")
        self.assertGreater(late_small, 150)
        self.assertGreater(late_large, 150)

    def test_settling_that_leaves_the_band_again(self):
        # in the band from 29.7 us, out of it for good from 150 us
        settle = self.check_settling("settle_leaves_again")
        self.assertEqual(settle, 300)
        self.assertFalse(self.holds("opamp_settling", settle))

        # in the band from 29.7 us, out of it from 150 us, back at 197.6 us, where 1.25 V falls to 1.212 V
        settle = self.check_settling("settle_leaves_and_returns")
        self.assertAlmostEqual(settle, 190 + 10 * (1.25 - 1.212) / (1.25 - 1.2), delta=0.05)
        self.assertFalse(self.holds("opamp_settling", settle))

    def test_settling_from_the_operating_point(self):
        params = case_params("settle_rc_from_supply", START_DECK)
        # ramp response of one RC pole, from the end of the ramp into the band
        tau = params["rref"] * params["cref"]
        entry = SUPPLY_RAMP + tau * math.log(100 * tau / SUPPLY_RAMP * (1 - math.exp(-SUPPLY_RAMP / tau)))
        figures = run_case(START_DECK, "settle_rc_from_supply")
        self.assertAlmostEqual(figures["vref"], params["fraction"] * params["vdd"], delta=1e-9)
        self.assertAlmostEqual(figures["settle_us"], entry * 1e6, delta=0.05)

    def test_settling_without_its_variables_fails(self):
        for case in ("settle_missing_vref_dc", "settle_missing_supply", "settle_missing_vref"):
            with self.subTest(case=case), self.assertRaises(BenchFailed):
                run_case(START_DECK, case)

    # operating point against the end of the cold start

    def test_agreement_around_its_row_in_both_signs(self):
        for case, past in (("agreement_past_high", True), ("agreement_past_low", True),
                           ("agreement_inside_high", False), ("agreement_inside_low", False)):
            with self.subTest(case=case):
                points = pwl_points(case, "vvref")
                expected = abs(pwl_mean(points, 280e-6, 300e-6) - pwl_at(points, 0)) * 1e6
                agreement = run_case(START_DECK, case)["op_agreement_uv"]
                self.assertAlmostEqual(agreement, expected, delta=1e-3)
                self.assertAlmostEqual(expected, 20.5 if past else 19.5, delta=1e-6)
                self.assertEqual(self.holds("opamp_op_agreement", agreement), not past)

    def test_agreement_reads_every_digit_of_the_operating_point(self):
        # 20.4 uV, which the six digits of the string $vref_dc would round to 20.0 uV and pass
        agreement = run_case(START_DECK, "agreement_op_digits")["op_agreement_uv"]
        self.assertAlmostEqual(agreement, 20.4, delta=1e-3)
        self.assertFalse(self.holds("opamp_op_agreement", agreement))

    def test_agreement_without_the_operating_point_fails(self):
        with self.assertRaises(BenchFailed):
            run_case(START_DECK, "agreement_missing_op_vref")

    def test_operating_vref_around_its_band(self):
        for case, level, inside in (("vref_op_below", 0.5499, False), ("vref_op_low_inside", 0.5501, True),
                                    ("vref_op_high_inside", 0.6299, True), ("vref_op_above", 0.6301, False)):
            with self.subTest(case=case):
                vref = run_case(START_DECK, case)["vref"]
                self.assertAlmostEqual(vref, level, delta=1e-9)
                self.assertEqual(self.holds("opamp_vref_op", vref), inside)

    # fire time

    def test_start_inside_every_row(self):
        figures = self.check_start("start_nominal")
        # 250 nA together at 10 us, so 100 nA at 4 us
        self.assertAlmostEqual(figures["startup_fire_us"], 4, delta=1e-6)
        for row, (figure, _, _) in self.rows.items():
            if figure in figures:
                self.assertTrue(self.holds(row, figures[figure]), (row, figures[figure]))

    def test_fire_around_its_row(self):
        past = self.check_start("fire_just_past")["startup_fire_us"]
        inside = self.check_start("fire_just_inside")["startup_fire_us"]
        self.assertAlmostEqual(past, 10.05, delta=1e-6)
        self.assertAlmostEqual(inside, 9.95, delta=1e-6)
        self.assertFalse(self.holds("startup_fire", past))
        self.assertTrue(self.holds("startup_fire", inside))

    def test_fire_from_one_pull_alone(self):
        for case, fire in (("fire_gate_alone", 6), ("fire_d1_alone", 8)):
            with self.subTest(case=case):
                self.assertAlmostEqual(self.check_start(case)["startup_fire_us"], fire, delta=1e-6)

    def test_fire_never(self):
        fire = self.check_start("fire_never")["startup_fire_us"]
        self.assertEqual(fire, 300)
        self.assertFalse(self.holds("startup_fire", fire))

    # own current and leak

    def test_idd_around_its_rows(self):
        expected = {
            "idd_just_past": (False, False), "idd_just_inside": (True, False),
            "idd_tt_just_past": (True, False), "idd_tt_just_inside": (True, True),
        }
        for case, (wide, typical) in expected.items():
            with self.subTest(case=case):
                idd = self.check_start(case)["startup_idd_na"]
                self.assertEqual(self.holds("startup_idd", idd), wide, idd)
                self.assertEqual(self.holds("startup_idd_tt", idd), typical, idd)

    def test_leak_around_its_row_in_both_orders(self):
        for case, past, larger in (("leak_gate_just_past", True, 1.01), ("leak_x_just_past", True, 1.01),
                                   ("leak_d1_just_past", True, 1.01), ("leak_gate_just_inside", False, 0.99),
                                   ("leak_x_just_inside", False, 0.99), ("leak_d1_just_inside", False, 0.99)):
            with self.subTest(case=case):
                leak = self.check_start(case)["startup_leak_na"]
                self.assertAlmostEqual(leak, larger, delta=1e-6)
                self.assertEqual(self.holds("startup_leak", leak), not past)

    def test_ringing_gives_the_mean(self):
        figures = self.check_start("start_ringing")
        # means of the alternating corners: (235 - 165)/2 nA, and the largest of (200.5 - 199.5)/2, |(-150.3 + 149.7)/2|
        # and d1's zero
        self.assertAlmostEqual(figures["startup_idd_na"], 35, delta=1e-6)
        self.assertAlmostEqual(figures["startup_leak_na"], 0.5, delta=1e-6)
        # the last sample alone would be -165 nA and 199.5 nA
        self.assertAlmostEqual(pwl_at(pwl_points("start_ringing", "istartup"), 300e-6) * 1e9, -165, delta=1e-6)

    def test_start_without_its_sources_fails(self):
        cases = {"start_missing_pull_x": "vpull_x", "start_missing_pull_d1": "vpull_d1", "start_missing_supply": "vstartup"}
        for case, source in cases.items():
            with self.subTest(case=case), self.assertRaisesRegex(BenchFailed, rf"no such vector as 'i\({source}\)'"):
                run_case(START_DECK, case)


class CrossingBench(unittest.TestCase):

    # sign changes and the first crossing's bus voltage in each direction, from the cases' PWL differences;
    # no crossing gives -1
    EXPECTED = {
        "cross_none": (0, 0, -1, -1),
        # 0.5023 - v(gbus), zero at 0.5023 V
        "cross_one": (1, 1, 0.5023, 0.5023),
        # zero at 0.7 and 1.3 V, where the PWL passes from -0.2 to 0.2 V halfway between its corners
        "cross_two_below_first": (2, 2, 1.3, 0.7),
        "cross_two_above_first": (2, 2, 1.3, 0.7),
        "cross_touch": (0, 0, -1, -1),
        # zero from 0.888 to 0.912 V, so the crossing is interpolated across, at 0.9 V
        "cross_through_zero": (1, 1, 0.9, 0.9),
    }

    @classmethod
    def setUpClass(cls):
        cls.rows = named_rows("startup_loop")

    def holds(self, row, value):
        _, low, high = self.rows[row]
        return (low is None or value >= low) and (high is None or value <= high)

    def test_every_row_on_its_figure(self):
        self.assertEqual({name: (figure, low, high) for name, (figure, low, high) in self.rows.items()}, {
            "startup_crossings_down": ("crossings_down", 1, 1),
            "startup_crossings_up": ("crossings_up", 1, 1),
        })

    def test_crossings(self):
        names = ("crossings_down", "crossings_up", "crossing_down_v", "crossing_up_v")
        for case, expected in self.EXPECTED.items():
            figures = run_case(CROSSING_DECK, case)
            for name, value in zip(names, expected):
                with self.subTest(case=case, figure=name):
                    self.assertAlmostEqual(figures[name], value, delta=1e-9)
            with self.subTest(case=case, rows=True):
                for row, direction in (("startup_crossings_down", 0), ("startup_crossings_up", 1)):
                    self.assertEqual(self.holds(row, figures[names[direction]]), expected[direction] == 1)

    def test_sweeps_cover_the_bus_both_ways(self):
        # 1.8 V is 18 coarse steps of 100 mV, and 1.95 V is 20 of 97.5 mV
        for case, supply, coarse in (("cross_one", 1.8, 0.1), ("cross_one_1v95", 1.95, 0.0975)):
            _, curves = run_crossing_case(case)
            for (points, start, stop) in ((curves[0], supply, 0.0), (curves[1], 0.0, supply)):
                with self.subTest(case=case, start=start):
                    buses = [bus for bus, _ in points]
                    self.assertAlmostEqual(buses[0], start, delta=1e-9)
                    self.assertAlmostEqual(buses[-1], stop, delta=1e-9)
                    steps = [abs(after - before) for before, after in zip(buses, buses[1:])]
                    self.assertTrue(all((after - before) * (stop - start) > 0 for before, after in zip(buses, buses[1:])))
                    self.assertLessEqual(max(steps), coarse + 1e-9)
                    # the coarse step across the crossing at 0.5023 V, in fifths
                    low = math.floor(0.5023 / coarse) * coarse
                    near = [abs(after - before) for before, after in zip(buses, buses[1:])
                            if min(before, after) > low - 1e-9 and max(before, after) < low + coarse + 1e-9]
                    self.assertEqual(len(near), 5)
                    self.assertTrue(all(abs(step - coarse / 5) < 1e-9 for step in near))
                    self.assertEqual(len(points), round(supply / coarse) + 5)

    def test_two_crossings_in_neighbouring_coarse_steps(self):
        # zero at 0.47 and 0.53 V, on either side of the coarse point at 0.5 V
        figures = run_case(CROSSING_DECK, "cross_two_neighbouring_steps")
        expected = {"crossings_down": 2, "crossings_up": 2, "crossing_down_v": 0.53, "crossing_up_v": 0.47}
        for name, value in expected.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(figures[name], value, delta=1e-9)

    def test_two_crossings_inside_one_coarse_step(self):
        # zero at 0.435 and 0.465 V, both between the coarse points at 0.4 and 0.5 V
        figures = run_case(CROSSING_DECK, "cross_two_one_step")
        self.assertEqual((figures["crossings_down"], figures["crossings_up"]), (2, 2))

    def test_missing_output_fails(self):
        with self.assertRaises(BenchFailed):
            run_case(CROSSING_DECK, "cross_missing_gl")


def run_crossing_case(case):
    """The crossing block's figures of a case, and its two sweeps as the start-up document's picture reads them."""
    text = re.sub(r"(?m)^\* bench block crossings\n", lambda _: bench_block(CROSSING_DECK.read_text(), "crossings"),
                  case_text(CROSSING_DECK, case))
    found = importlib.util.spec_from_file_location("loop_break", LOOP_BREAK_SCRIPT)
    picture = importlib.util.module_from_spec(found)
    found.loader.exec_module(picture)
    log, curves = run_ngspice(text, lambda folder: [picture.curve(folder / name) for name in ("loop_down.txt", "loop_up.txt")])
    return read_figures(log, BLOCK_FIGURES["crossings"]), curves


def card_module():
    found = importlib.util.spec_from_file_location("card_tc", CARD_SCRIPT)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


class CardScript(unittest.TestCase):

    def test_factor_at_the_ends(self):
        # 1 + tc1 (T - 25) + tc2 (T - 25)^2 with tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 and tc2 = 2.7e-6:
        # at -40 C, 1 + 0.16055 + 0.0114075 = 1.1719575; at 125 C, 1 - 0.247 + 0.027 = 0.78
        for temp, factor in (("-40", 1.1719575), ("125", 0.78)):
            with self.subTest(temp=temp):
                code, log, figures = run_card("header_nom", "probe_rs.sp", temp)
                self.assertEqual(code, 0, log)
                self.assertAlmostEqual(figures["card_sheet_ohm"], 2000, delta=1e-9)
                self.assertAlmostEqual(figures["card_factor"], factor, delta=1e-12)
                # the sheet resistance that ngspice uses
                self.assertAlmostEqual(figures["card_rs"], 2000 * factor, delta=1e-6)

    def test_factor_at_res_high(self):
        # rs = 2000 + 300 = 2300, tc1 = -1.47e-3 - 1.15e-3 = -2.62e-3: at 125 C, 1 - 0.262 + 0.027 = 0.765
        code, log, figures = run_card("header_high", "probe_rs.sp", "125")
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(figures["card_sheet_ohm"], 2300, delta=1e-9)
        self.assertAlmostEqual(figures["card_factor"], 0.765, delta=1e-12)
        self.assertAlmostEqual(figures["card_rs"], 2300 * 0.765, delta=1e-6)

    def test_header_faults_fail(self):
        cases = {
            "header_without_include": "0 includes",
            "header_two_includes": "2 includes",
            "header_no_rs_line": "0 lines of sw_sky130_fd_pr__res_xhigh_po_rs",
            "header_two_rs_lines": "2 lines of sw_sky130_fd_pr__res_xhigh_po_rs",
        }
        for case, message in cases.items():
            with self.subTest(case=case):
                code, log, figures = run_card(case, "probe_rs.sp")
                self.assertNotEqual(code, 0)
                self.assertIn(message, log)
                self.assertNotIn("card_rs", figures)

    def test_temperature_faults_fail(self):
        for temp, message in ((None, "SIGNOFF_TEMP is not set"), ("cold", "'cold' is no number"),
                              ("", "'' is no number"), ("nan", "'nan' is no temperature")):
            with self.subTest(temp=temp):
                code, log, figures = run_card("header_nom", "probe_rs.sp", temp)
                self.assertNotEqual(code, 0)
                self.assertIn(message, log)

    def test_missing_variables_fail(self):
        cases = {"SIGNOFF_HEADER": "SIGNOFF_HEADER is not set", "SPICE_USERINIT_DIR": "holds no .spiceinit"}
        for name, message in cases.items():
            with self.subTest(variable=name):
                code, log, _ = run_card("header_nom", "probe_rs.sp", environment={name: None})
                self.assertNotEqual(code, 0)
                self.assertIn(message, log)

    def test_ngspice_error_fails(self):
        code, log, _ = run_card("header_nom", "probe_error.sp")
        self.assertNotEqual(code, 0)
        self.assertIn("card_tc: ngspice", log)

    def test_exit_code_fails(self):
        code, log, figures = run_card("header_nom", "probe_exit_code.sp")
        self.assertNotEqual(code, 0)
        self.assertIn("card_tc: ngspice exit code 1", log)
        # the figure itself was printed, so only the exit code failed it
        self.assertIn("card_rs", figures)

    def test_missing_figure_fails(self):
        code, log, _ = run_card("header_nom", "probe_missing.sp")
        self.assertNotEqual(code, 0)
        self.assertIn("card_tc: ngspice printed no card_rs", log)

    def test_figure_not_a_number_fails(self):
        for deck, message in (("probe_infinite.sp", "card_rs = inf is no finite number"),
                              ("probe_complex.sp", "card_rs = 0.0000000000e+00,4.8413995910e+01 is no number")):
            with self.subTest(deck=deck):
                code, log, _ = run_card("header_nom", deck)
                self.assertNotEqual(code, 0)
                self.assertIn(f"card_tc: {message}", log)

    def test_figures_read_from_the_deck(self):
        card = card_module()
        body = CARD_DECK.read_text().split("\n", 1)[1]
        self.assertEqual(sorted(card.deck_figures(body)), sorted(name for block in BENCH_BLOCKS[CARD_DECK] for name in BLOCK_FIGURES[block]))
        for text, message in (("print v(gl)\n", "'v(gl)', which is no figure's name"), ("op\n", "prints no figures")):
            with self.subTest(text=text), self.assertRaisesRegex(card.CardFailed, re.escape(message)):
                card.deck_figures(text)


class ReferenceBenches(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = {**named_rows("startup"), **named_rows("current")}

    def holds(self, row, value):
        _, low, high = self.rows[row]
        return (low is None or value >= low) and (high is None or value <= high)

    def test_every_row_on_its_figure(self):
        self.assertEqual({name: figure for name, (figure, _, _) in self.rows.items()}, {
            "settling": "settle_us",
            "settling_supplies": "settle_us",
            "vref_op": "vref_op",
            "startup_balance": "balance_mv",
            "supply_current": "idd_ua",
            "supply_current_corners": "idd_ua",
            "current_vref_moved": "vref_moved_uv",
        })

    def test_operating_point_inside_every_row(self):
        figures = run_case(STARTUP_DECK, "op_nominal")
        self.assertEqual(figures["op_fallback"], 0)
        self.assertAlmostEqual(figures["vref_op"], 0.59, delta=1e-9)
        self.assertAlmostEqual(figures["balance_mv"], 0.05, delta=1e-9)
        self.assertTrue(self.holds("vref_op", figures["vref_op"]))
        self.assertTrue(self.holds("startup_balance", figures["balance_mv"]))

    def test_operating_vref_around_its_band(self):
        for case, level, inside in (("vref_op_below", 0.5499, False), ("vref_op_low_inside", 0.5501, True),
                                    ("vref_op_high_inside", 0.6299, True), ("vref_op_above", 0.6301, False)):
            with self.subTest(case=case):
                vref = run_case(STARTUP_DECK, case)["vref_op"]
                self.assertAlmostEqual(vref, level, delta=1e-9)
                self.assertEqual(self.holds("vref_op", vref), inside)

    def test_balance_around_its_row_in_both_signs(self):
        # Past 5 mV the fallback takes the point again, and the static stand-in gives the same.
        for case, balance, inside in (("balance_past_high", 5.05, False), ("balance_past_low", -5.05, False),
                                      ("balance_inside_high", 4.95, True), ("balance_inside_low", -4.95, True)):
            with self.subTest(case=case):
                figures = run_case(STARTUP_DECK, case)
                self.assertAlmostEqual(figures["balance_mv"], balance, delta=1e-9)
                self.assertEqual(figures["op_fallback"], 0 if inside else 1)
                self.assertEqual(self.holds("startup_balance", figures["balance_mv"]), inside)

    def test_operating_point_without_its_nets_fails(self):
        with self.assertRaises(BenchFailed):
            run_case(STARTUP_DECK, "missing_va")

    def test_current_around_its_rows(self):
        # 1.8 V across the stand-in's load, which sets the current exactly
        for case, current, inside in (("idd_just_past", 10.05, False), ("idd_just_inside", 9.95, True)):
            with self.subTest(case=case):
                figures = run_case(CURRENT_DECK, case)
                self.assertAlmostEqual(figures["idd_ua"], current, delta=1e-6)
                self.assertEqual(figures["vref_moved_uv"], 0)
                self.assertTrue(self.holds("current_vref_moved", figures["vref_moved_uv"]))
                self.assertEqual(self.holds("supply_current", figures["idd_ua"]), inside)
                self.assertEqual(self.holds("supply_current_corners", figures["idd_ua"]), inside)

    def test_second_point_that_lands_elsewhere_shows(self):
        # The plain op finds the stand-in dead, the fallback's transient alive at 1.2 V, and the
        # gmin-stepped second point dead again, so vref moved by all of its 1.2 V.
        figures = run_case(CURRENT_DECK, "second_point_moved")
        self.assertEqual(figures["op_fallback"], 1)
        self.assertAlmostEqual(figures["vref_op"], 1.2, delta=1e-6)
        self.assertAlmostEqual(figures["vref_moved_uv"], 1.2e6, delta=1)
        self.assertFalse(self.holds("current_vref_moved", figures["vref_moved_uv"]))

    def test_moved_point_around_its_row(self):
        for case, moved, inside in (("moved_just_past", 20.5, False), ("moved_just_inside", 19.5, True)):
            with self.subTest(case=case):
                figures = run_case(CURRENT_DECK, case)
                self.assertAlmostEqual(figures["vref_moved_uv"], moved, delta=1e-3)
                self.assertAlmostEqual(figures["idd_ua"], 10, delta=1e-6)
                self.assertEqual(self.holds("current_vref_moved", figures["vref_moved_uv"]), inside)

    def test_current_without_its_supply_fails(self):
        with self.assertRaisesRegex(BenchFailed, r"i\(vsupply\) is not available"):
            run_case(CURRENT_DECK, "missing_supply")


def sweep_case(deck, case, bench=None):
    """A case of the temperature or supply bench, as run_case runs it, with its log as well."""
    bench = bench or deck.read_text()
    run = re.sub(r"(?m)^\* bench block (\w+)\n", lambda match: bench_block(bench, match[1]), case_text(deck, case))
    log = run_ngspice(run)
    block = "temperature_points" if deck == TEMP_DECK else "supply_points"
    return read_figures(log, BLOCK_FIGURES[block]), log


def temp_figures(params):
    """The temperature block's figures of a stand-in, from its vref and input difference at each point."""
    levels = [params["base"] - params["slope"] * abs(temp - params["peak"]) for temp in TEMPERATURES]
    cold, hot = params["balance_cold_mv"], params["balance_hot_mv"]
    balances = [cold + (hot - cold) * (temp + 40) / 165 for temp in TEMPERATURES]
    return {
        "tc_ppm": (max(levels) - min(levels)) / (sum(levels) / len(levels) * 165) * 1e6,
        "vref_min": min(levels),
        "vref_max": max(levels),
        "balance_mv": max(abs(balance) for balance in balances),
    }


def supply_figures(params):
    """The supply block's figures of a stand-in, from its vref and input difference at each supply."""
    def level(vdd):
        return params["base"] - params["slope"] * abs(vdd - params["peak"]) - params["droop"] * max(1.4 - vdd, 0)

    def balance(vdd):
        low, high = params["balance_low_mv"], params["balance_high_mv"]
        return low + (high - low) * (vdd - 1.4) / 0.55

    line = [level(vdd) for vdd in SUPPLIES[:12]]
    return {
        "vref_shift_pct": abs(level(1.4) - level(1.8)) / level(1.8) * 100,
        "line_reg_mv_per_v": (max(line) - min(line)) / 0.55 * 1000,
        "vref_shift_1v2_pct": abs(level(1.2) - level(1.8)) / level(1.8) * 100,
        "balance_mv": max(abs(balance(vdd)) for vdd in SUPPLIES[:12]),
        "balance_1v2_mv": balance(1.2),
    }


class TemperatureAndSupplyBenches(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = {"temp": named_rows("temp"), "supply": named_rows("supply")}

    def holds(self, bench, row, value):
        _, low, high = self.rows[bench][row]
        return (low is None or value >= low) and (high is None or value <= high)

    def check_temp(self, case, bench=None):
        figures, log = sweep_case(TEMP_DECK, case, bench)
        for name, value in temp_figures(case_params(case, TEMP_DECK)).items():
            self.assertAlmostEqual(figures[name], value, delta=1e-6 * max(1, abs(value)), msg=name)
        return figures, log

    def check_supply(self, case, bench=None):
        figures, log = sweep_case(SUPPLY_DECK, case, bench)
        for name, value in supply_figures(case_params(case, SUPPLY_DECK)).items():
            self.assertAlmostEqual(figures[name], value, delta=1e-6 * max(1, abs(value)), msg=name)
        return figures, log

    def test_every_row_on_its_figure(self):
        self.assertEqual({name: figure for name, (figure, _, _) in self.rows["temp"].items()}, {
            "tc": "tc_ppm",
            "temp_balance": "balance_mv",
        })
        self.assertEqual({name: figure for name, (figure, _, _) in self.rows["supply"].items()}, {
            "vref_supply": "vref_shift_pct",
            "line_regulation": "line_reg_mv_per_v",
            "vref_1v2": "vref_shift_1v2_pct",
            "supply_balance": "balance_mv",
        })

    # temperature

    def test_temperature_points(self):
        block = bench_block(TEMP_DECK.read_text(), "temperature_points")
        start, step, count = re.search(r"(?m)^let point_temp = (\S+) \+ (\S+)\*vector\((\d+)\)$", block).groups()
        self.assertEqual([float(start) + float(step) * n for n in range(int(count))], TEMPERATURES)
        self.assertEqual(re.findall(r"(?m)^\s*reset\b", block), [])

    def test_every_point_at_its_own_temperature(self):
        # The case's .temp 60 stands for the header's, and each point must override it.
        _, log = self.check_temp("temp_rising")
        analyses = [float(value) for value in re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)]
        self.assertEqual(analyses, TEMPERATURES)

    def test_temp_peak_and_valley_inside(self):
        figures, _ = self.check_temp("temp_peak_inside")
        self.assertAlmostEqual(figures["vref_max"], 0.59, delta=1e-9)
        figures, _ = self.check_temp("temp_valley_inside")
        self.assertAlmostEqual(figures["vref_min"], 0.59, delta=1e-9)

    def test_temp_peak_at_either_end(self):
        # lowest point before the highest, and the other way round
        rising, _ = self.check_temp("temp_rising")
        falling, _ = self.check_temp("temp_falling")
        self.assertAlmostEqual(rising["tc_ppm"], falling["tc_ppm"], delta=1e-6)
        self.assertAlmostEqual(rising["vref_max"], 0.59, delta=1e-9)
        self.assertAlmostEqual(falling["vref_max"], 0.59, delta=1e-9)

    def test_tc_around_its_row(self):
        for case, inside in (("temp_tc_just_past", False), ("temp_tc_just_inside", True)):
            with self.subTest(case=case):
                figures, _ = self.check_temp(case)
                self.assertAlmostEqual(figures["tc_ppm"], 60.6 if not inside else 59.4, delta=1e-3)
                self.assertEqual(self.holds("temp", "tc", figures["tc_ppm"]), inside)

    def test_temp_balance_around_its_row_in_both_orders(self):
        # the largest difference at -40 C and negative, then at 125 C and positive
        for case, balance, inside in (("temp_balance_past", 5.05, False), ("temp_balance_inside", 4.95, True)):
            with self.subTest(case=case):
                figures, _ = self.check_temp(case)
                self.assertAlmostEqual(figures["balance_mv"], balance, delta=1e-6)
                self.assertEqual(self.holds("temp", "temp_balance", figures["balance_mv"]), inside)

    def test_missing_temperature_point_fails_its_row(self):
        bench = TEMP_DECK.read_text()
        for cut in (bench.replace("vector(12)", "vector(11)").replace("lt 12", "lt 11"),
                    bench.replace("let point_temp = -40 + 15*vector(12)", "let point_temp = -25 + 15*vector(12)")):
            with self.subTest(start=re.search(r"point_temp = (.*)", cut)[1]):
                self.assertNotEqual(cut, bench)
                figures, _ = sweep_case(TEMP_DECK, "temp_rising", cut)
                self.assertEqual(figures["tc_ppm"], 1000)
                self.assertFalse(self.holds("temp", "tc", figures["tc_ppm"]))

    def test_temp_without_its_nets_fails(self):
        with self.assertRaises(BenchFailed):
            sweep_case(TEMP_DECK, "temp_missing_va")

    def test_temp_garbled_case_fails(self):
        with self.assertRaises(BenchFailed):
            sweep_case(TEMP_DECK, "temp_garbled")

    # supply

    def test_supply_points(self):
        block = bench_block(SUPPLY_DECK.read_text(), "supply_points")
        start, step, count = re.search(r"(?m)^let point_supply = (\S+) \+ (\S+)\*vector\((\d+)\)$", block).groups()
        last = float(re.search(r"(?m)^let point_supply\[12\] = (\S+)$", block)[1])
        supplies = [round(float(start) + float(step) * n, 9) for n in range(int(count) - 1)] + [last]
        self.assertEqual(supplies, SUPPLIES)
        self.assertEqual(re.findall(r"(?m)^\s*dc\s", block), [])

    def test_supply_peak_and_valley_inside(self):
        figures, _ = self.check_supply("supply_peak_middle")
        figures, _ = self.check_supply("supply_valley_middle")

    def test_supply_peak_at_either_end(self):
        # lowest point before the highest, and the other way round
        rising, _ = self.check_supply("supply_rising")
        falling, _ = self.check_supply("supply_falling")
        self.assertAlmostEqual(rising["line_reg_mv_per_v"], falling["line_reg_mv_per_v"], delta=1e-6)
        self.assertAlmostEqual(rising["line_reg_mv_per_v"], 1.0, delta=1e-6)

    def test_shift_around_its_row(self):
        for case, inside in (("supply_shift_just_past", False), ("supply_shift_just_inside", True)):
            with self.subTest(case=case):
                figures, _ = self.check_supply(case)
                self.assertAlmostEqual(figures["vref_shift_pct"], 1.01 if not inside else 0.99, delta=1e-6)
                self.assertEqual(self.holds("supply", "vref_supply", figures["vref_shift_pct"]), inside)

    def test_line_around_its_row(self):
        for case, inside in (("supply_line_just_past", False), ("supply_line_just_inside", True)):
            with self.subTest(case=case):
                figures, _ = self.check_supply(case)
                self.assertAlmostEqual(figures["line_reg_mv_per_v"], 5.05 if not inside else 4.95, delta=1e-6)
                self.assertEqual(self.holds("supply", "line_regulation", figures["line_reg_mv_per_v"]), inside)

    def test_shift_at_1v2_around_its_row(self):
        for case, inside in (("supply_1v2_just_past", False), ("supply_1v2_just_inside", True)):
            with self.subTest(case=case):
                figures, _ = self.check_supply(case)
                self.assertAlmostEqual(figures["vref_shift_1v2_pct"], 1.01 if not inside else 0.99, delta=1e-6)
                self.assertEqual(figures["line_reg_mv_per_v"], 0)
                self.assertEqual(self.holds("supply", "vref_1v2", figures["vref_shift_1v2_pct"]), inside)

    def test_supply_balance_around_its_row_in_both_orders(self):
        # The past case is largest at 1.2 V (-7.25 mV), which balance_mv leaves out.
        for case, balance, at_1v2, inside in (("supply_balance_past", 5.05, -7.25, False),
                                              ("supply_balance_inside", 4.95, 0.5 - 4.45 / 0.55 * 0.2, True)):
            with self.subTest(case=case):
                figures, _ = self.check_supply(case)
                self.assertAlmostEqual(figures["balance_mv"], balance, delta=1e-6)
                self.assertAlmostEqual(figures["balance_1v2_mv"], at_1v2, delta=1e-6)
                self.assertEqual(self.holds("supply", "supply_balance", figures["balance_mv"]), inside)

    def test_missing_supply_point_fails_its_rows(self):
        bench = SUPPLY_DECK.read_text()
        moved = {
            "1.8 V": ("let point_supply[12] = 1.2\n", "let point_supply[12] = 1.2\nlet point_supply[8] = 1.81\n",
                      ("vref_shift_pct", "vref_shift_1v2_pct")),
            "1.4 V": ("let point_supply[12] = 1.2\n", "let point_supply[12] = 1.2\nlet point_supply[0] = 1.41\n",
                      ("vref_shift_pct", "line_reg_mv_per_v")),
            "1.2 V": ("let point_supply[12] = 1.2\n", "let point_supply[12] = 1.25\n", ("vref_shift_1v2_pct",)),
        }
        rows = {"vref_shift_pct": "vref_supply", "line_reg_mv_per_v": "line_regulation", "vref_shift_1v2_pct": "vref_1v2"}
        for point, (old, new, failed) in moved.items():
            with self.subTest(point=point):
                cut = bench.replace(old, new)
                self.assertNotEqual(cut, bench)
                figures, _ = sweep_case(SUPPLY_DECK, "supply_rising", cut)
                for name, row in rows.items():
                    self.assertEqual(figures[name] == 1000, name in failed, name)
                    self.assertEqual(self.holds("supply", row, figures[name]), name not in failed, name)

    def test_supply_without_its_nets_fails(self):
        with self.assertRaises(BenchFailed):
            sweep_case(SUPPLY_DECK, "supply_missing_va")

    def test_supply_garbled_case_fails(self):
        with self.assertRaises(BenchFailed):
            sweep_case(SUPPLY_DECK, "supply_garbled")


class BenchDecks(unittest.TestCase):

    def test_start_up_in_every_bench(self):
        for deck in BENCH_BLOCKS:
            lines = [line.strip() for line in deck.read_text().split(".control")[0].splitlines()]
            with self.subTest(deck=deck.name):
                for line in START_UP_LINES:
                    self.assertIn(line, lines)
                self.assertEqual([line for line in lines if re.match(r"(?i)b\w*\s", line)], [])

    def test_shared_blocks_are_the_same(self):
        # A block's cases run on one bench, so every other bench must hold it word for word.
        benches = BENCH_BLOCKS | REFERENCE_BLOCKS
        for name in {name for blocks in benches.values() for name in blocks}:
            texts = {deck.name: bench_block(deck.read_text(), name) for deck, blocks in benches.items() if name in blocks}
            with self.subTest(block=name):
                self.assertEqual(len(set(texts.values())), 1, sorted(texts))

    def test_every_bench_runs_its_blocks_alone(self):
        for deck, blocks in (BENCH_BLOCKS | REFERENCE_BLOCKS).items():
            with self.subTest(deck=deck.name):
                self.assertEqual(re.findall(r"(?m)^\* block (\w+)$", deck.read_text()), blocks)

    def test_every_op_amp_bench_in_the_reference(self):
        config = tomllib.loads(REFERENCE.read_text())
        entries = {entry["name"]: entry for entry in config["bench"]}
        for deck in BENCH_BLOCKS:
            with self.subTest(deck=deck.name):
                entry = entries[deck.stem]
                self.assertIn(f"benches/{deck.name}", entry.get("deck", entry.get("command", "")))


for suite, names in KNOWN_MISSES.items():
    for name in names:
        setattr(globals()[suite], name, unittest.expectedFailure(getattr(globals()[suite], name)))


if __name__ == "__main__":
    unittest.main()
