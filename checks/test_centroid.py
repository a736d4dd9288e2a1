#!/usr/bin/env python3
"""Tests of the centroid check on pairs drawn from tests/cases/centroid."""

import re
import unittest

from drawing import VIA, Drawing, box, gate_contact, grow, known, ring, square, squares
from harness import CaseTests, Check, InputTests, add_case_tests, verdict
from mirror_drawing import FINGER_PITCH, ISLAND_PITCH, draw_mirror
from mirror_drawing import HEIGHT as MIRROR_HEIGHT
from mirror_drawing import LENGTH as MIRROR_LENGTH

LENGTH = 2000
HEIGHT = 4000
PITCH = 3400
STRIP = 1400
OVERHANG = 300
HEAD = 1300
HEAD_CONTACT = 900
BAR = 400
STRAP = 500
ISLAND_GAP = 1000
MARGIN = 1000
TAP = 500
IMPLANT_ENCLOSURE = 125
BUSES = {"da": (3000, 3600), "tail": (1700, 2300), "db": (400, 1000)}
GATES = {"A": "ga", "B": "gb"}
DRAINS = {"A": "da", "B": "db"}

DEFAULT_PATTERN = "D A B B A A B B A D"
DEFAULT_LABELS = ["ga", "gb", "da", "db", "tail", "vss"]

CENTROID_LINE = re.compile(r"^centroid (\S+): \d+ fingers?, offset (\S+) nm \(dx (\S+), dy (\S+)\)$", re.M)
SPAN_LINE = re.compile(r"^\w+: \d+ fingers?, gates span (\S+) x (\S+) nm$", re.M)
WORST_LINE = re.compile(r"^worst centroid: (\S+), (\S+) nm, limit", re.M)


def area_centroid(fingers):
    """Centroid of fingers given as (x, length), all on one diffusion height, weighed by area."""
    return sum(x * length for x, length in fingers) / sum(length for _, length in fingers)


def gate_span(fingers):
    """Left and right edges of the gates of fingers given as (x, length)."""
    return min(x - length / 2 for x, length in fingers), max(x + length / 2 for x, length in fingers)


def hand_offsets(devices):
    """Each device's centroid less the centre of the gates' extent, from its fingers as (x, length)."""
    left, right = gate_span([finger for fingers in devices.values() for finger in fingers])
    return {device: area_centroid(fingers) - (left + right) / 2 for device, fingers in devices.items()}


def draw_finger(drawing, x, length, up, contacted=True):
    """A vertical poly finger across the diffusion, its head above it or below."""
    y0, y1 = (-OVERHANG, HEIGHT + HEAD) if up else (-HEAD, HEIGHT + OVERHANG)
    drawing.draw("poly", box(x - length // 2, y0, x - length // 2 + length, y1))
    gate_contact(drawing, x, HEIGHT + HEAD_CONTACT if up else -HEAD_CONTACT, contacted)


def draw_strip(drawing, x, bus):
    """A source or drain strip, up to its met2 bus."""
    area = box(x - STRAP // 2, 200, x + STRAP // 2, HEIGHT - 200)
    drawing.draw("licon", *squares(area, 120))
    drawing.draw("li1", area)
    drawing.draw("mcon", *squares(area, 120))
    drawing.draw("met1", area)
    drawing.draw("via", square(x, sum(BUSES[bus]) // 2, VIA))


def island(x):
    return box(x - PITCH // 2 - STRIP // 2, 0, x + PITCH // 2 + STRIP // 2, HEIGHT)


def draw_dummy(drawing, x, length):
    """A dummy finger on its own diffusion island, its poly and both strips joined on li1."""
    area = island(x)
    drawing.draw("diff", area)
    drawing.draw("nsdm", grow(area, IMPLANT_ENCLOSURE))
    draw_finger(drawing, x, length, up=True, contacted=False)
    top = HEIGHT + HEAD_CONTACT + BAR // 2
    for strip in (x - PITCH // 2, x + PITCH // 2):
        drawing.draw("licon", *squares(box(strip - STRAP // 2, 200, strip + STRAP // 2, HEIGHT - 200), 120))
        drawing.draw("li1", box(strip - STRAP // 2, 200, strip + STRAP // 2, top))
    drawing.draw("li1", box(x - PITCH // 2 - STRAP // 2, top - BAR, x + PITCH // 2 + STRAP // 2, top))


def strip_nets(symbols):
    """Nets of the strips left of each finger and right of the last: a drain between two fingers of one device, else tail."""
    nets = []
    for left, right in zip([None] + symbols, symbols + [None]):
        if left and right:
            nets.append(DRAINS[left] if left == right and left in DRAINS else "tail")
        else:
            nets.append(None)
    for end, inner, finger in ((0, 1, symbols[0]), (-1, -2, symbols[-1])):
        other = nets[inner] if len(symbols) > 1 else "tail"
        nets[end] = DRAINS[finger] if other == "tail" and finger in DRAINS else "tail"
    return nets


def draw_case(case, path):
    """Draws a case's pair into a GDS file.

    The pattern names the fingers from left to right: A is a finger of ga, B of gb, F a finger
    whose gate is left floating, and D a dummy on its own island, allowed only at the ends.
    A finger's entry moves it by dx nm or gives it another length, by its index in the pattern.
    """
    known(case, {"expect", "says", "never_says", "options", "pair"}, "case")
    pair = case.get("pair", {})
    known(pair, {"pattern", "length", "finger", "labels", "omit_layers", "short"}, "pair")
    symbols = pair.get("pattern", DEFAULT_PATTERN).split()
    if not set(symbols) <= set("ABDF") or "D" in symbols[1:-1] or set(symbols) <= {"D"}:
        raise ValueError(f"pattern must be A, B and F with D only at the ends: {symbols}")
    default_length = pair.get("length", LENGTH)
    changes = {}
    for finger in pair.get("finger", []):
        known(finger, {"index", "dx", "length"}, "finger")
        if not 0 <= finger["index"] < len(symbols):
            raise ValueError(f"finger index {finger['index']} is outside the pattern")
        changes[finger["index"]] = finger
    labels = pair.get("labels", DEFAULT_LABELS)
    drawing = Drawing("dt_nmos_pair", pair.get("omit_layers", []))

    def placed(index, centre):
        change = changes.get(index, {})
        return centre + change.get("dx", 0), change.get("length", default_length)

    # main diffusion, its fingers and strips
    main = [index for index, symbol in enumerate(symbols) if symbol != "D"]
    main_symbols = [symbols[index] for index in main]
    left = -PITCH // 2 - STRIP // 2
    right = (len(main) - 1) * PITCH + PITCH // 2 + STRIP // 2
    drawing.draw("diff", box(left, 0, right, HEIGHT))
    drawing.draw("nsdm", grow(box(left, 0, right, HEIGHT), IMPLANT_ENCLOSURE))
    heads = {"A": [], "B": []}
    for slot, index in enumerate(main):
        symbol = symbols[index]
        x, length = placed(index, slot * PITCH)
        draw_finger(drawing, x, length, up=symbol != "B", contacted=symbol != "F")
        if symbol in heads:
            heads[symbol].append(x)
    for slot, net in enumerate(strip_nets(main_symbols)):
        draw_strip(drawing, slot * PITCH - PITCH // 2, net)

    # met2 buses over the diffusion
    for net, (y0, y1) in BUSES.items():
        drawing.draw("met2", box(left, y0, right, y1))
        if net in labels:
            drawing.pin("met2", box(left, y0, left + 800, y1), net)

    # gate bars, ga above and gb below, each out to a met2 pin at its left end
    short = pair.get("short", False)
    start = left - 600 if short else left
    for symbol, up in (("A", True), ("B", False)):
        y = HEIGHT + HEAD_CONTACT if up else -HEAD_CONTACT
        end = max(heads[symbol], default=left + 800) + BAR
        drawing.draw("met1", box(start, y - BAR // 2, end, y + BAR // 2))
        drawing.draw("via", square(left + 400, y, VIA))
        if GATES[symbol] in labels:
            drawing.pin("met2", box(left, y - BAR // 2, left + 800, y + BAR // 2), GATES[symbol])
        else:
            drawing.draw("met2", box(left, y - BAR // 2, left + 800, y + BAR // 2))
    if short:
        drawing.draw("met1", box(start, -HEAD_CONTACT - BAR // 2, start + BAR, HEIGHT + HEAD_CONTACT + BAR // 2))

    # dummies on their islands
    dummies = []
    reach = PITCH // 2 + STRIP // 2
    if symbols[0] == "D":
        dummies.append((placed(0, left - ISLAND_GAP - reach), -1))
    if symbols[-1] == "D" and len(symbols) > 1:
        dummies.append((placed(len(symbols) - 1, right + ISLAND_GAP + reach), 1))
    for (x, length), _ in dummies:
        draw_dummy(drawing, x, length)

    # p-tap ring on vss, joined to the dummies on li1
    outline = grow(grow(drawing.extent(), MARGIN), TAP)
    sides = ring(outline, TAP)
    drawing.draw("tap", *sides)
    drawing.draw("psdm", *[grow(side, IMPLANT_ENCLOSURE) for side in sides])
    for side in sides:
        drawing.draw("licon", *squares(side, 120))
        drawing.draw("mcon", *squares(side, 120))
    drawing.draw("li1", *sides)
    drawing.draw("met1", *sides)
    middle = HEIGHT // 2
    for (x, _), outward in dummies:
        strip = x + outward * (PITCH // 2)
        edge = outline[0] if outward < 0 else outline[2]
        drawing.draw("li1", box(edge, middle - STRAP // 2, strip, middle + STRAP // 2))
    if "vss" in labels:
        drawing.pin("met1", box(outline[0], middle - TAP // 2, outline[0] + TAP, middle + TAP // 2), "vss")

    drawing.write(path)


CHECK = Check("centroid", "dt_nmos_pair", ["--device", "ga", "--device", "gb", "--dummy", "vss"], draw_case)


class Cases(CaseTests, unittest.TestCase):
    check = CHECK


add_case_tests(Cases)


class PrintedFigures:
    """Mixed into a TestCase of the check: its printed figures against a hand calculation."""

    def assertPrinted(self, output, offsets, span=None):
        """The offsets, gate span and worst device that the check prints against those worked out here."""
        printed = {device: tuple(map(float, values)) for device, *values in CENTROID_LINE.findall(output)}
        self.assertEqual(set(printed), set(offsets), output)
        for device, dx in offsets.items():
            for name, value, expected in zip(("offset", "dx", "dy"), printed[device], (abs(dx), dx, 0)):
                self.assertAlmostEqual(value, expected, places=3, msg=f"{device} {name}\n{output}")
        worst = WORST_LINE.search(output)
        self.assertIsNotNone(worst, output)
        self.assertAlmostEqual(float(worst[2]), max(map(abs, offsets.values())), places=3, msg=output)
        self.assertEqual(abs(offsets[worst[1]]), max(map(abs, offsets.values())), output)
        if span is not None:
            printed_span = SPAN_LINE.search(output)
            self.assertIsNotNone(printed_span, output)
            self.assertEqual(tuple(map(float, printed_span.groups())), span, output)


class Inputs(PrintedFigures, InputTests, unittest.TestCase):
    check = CHECK

    def run_moved(self, dx):
        """The check on the default pair with finger 3 moved by dx nm."""
        moved = self.folder / "moved.gds"
        draw_case({"pair": {"finger": [{"index": 3, "dx": dx}]}}, moved)
        return CHECK.run(moved, *CHECK.options)

    def test_no_device_given_fails(self):
        self.assertNotChecked(*CHECK.run(self.whole, "--dummy", "vss"), "--device")

    def test_dummy_given_as_device_fails(self):
        self.assertNotChecked(*CHECK.run(self.whole, "--device", "ga", "--device", "vss", "--dummy", "vss"), "both a device and the dummy")

    def test_offset_just_past_limit_against_hand_calculation(self):
        # Finger 3 is an inner gb finger, so the gates' extent stays put and gb's centroid moves by
        # a quarter of the 25 nm, one of its four equal fingers. ga's stays on the centre.
        expected = {"ga": 0.0, "gb": 25 / 4}
        status, _, output = self.run_moved(25)
        self.assertEqual(status, 1, output)
        self.assertPrinted(output, expected)
        self.assertIn(f"FAIL centroid of gb is {expected['gb']:.3f} nm off the pair centre, past 5 nm", output)

    def test_offset_at_limit_against_hand_calculation(self):
        # As above, gb's centroid moves by a quarter of the 20 nm, onto the 5 nm limit, which passes.
        expected = {"ga": 0.0, "gb": 20 / 4}
        status, _, output = self.run_moved(20)
        self.assertEqual(status, 0, output)
        self.assertPrinted(output, expected)

    def test_unequal_lengths_against_hand_calculation(self):
        # In A B B A the fingers sit one pitch apart from 0, and ga's second one is 2800 nm long.
        # Each device's centroid is weighed by finger area and taken from the centre of the gates'
        # extent, which runs from the left edge of the first finger to the right edge of the last.
        devices = {"ga": [(0, LENGTH), (3 * PITCH, 2800)], "gb": [(PITCH, LENGTH), (2 * PITCH, LENGTH)]}
        expected = hand_offsets(devices)
        left, right = gate_span([finger for fingers in devices.values() for finger in fingers])
        drawn = self.folder / "unequal.gds"
        draw_case({"pair": {"pattern": "D A B B A D", "finger": [{"index": 4, "length": 2800}]}}, drawn)
        status, _, output = CHECK.run(drawn, *CHECK.options)
        self.assertEqual(status, 1, output)
        self.assertPrinted(output, expected, span=(right - left, HEIGHT))
        self.assertIn(f"FAIL centroid of ga is {abs(expected['ga']):.3f} nm off the pair centre, past 5 nm", output)
        self.assertIn(f"FAIL centroid of gb is {abs(expected['gb']):.3f} nm off the pair centre, past 5 nm", output)

    def test_verdict_counts_problems(self):
        drawn = self.folder / "abab.gds"
        draw_case({"pair": {"pattern": "D A B A B D"}}, drawn)
        status, stdout, output = CHECK.run(drawn, *CHECK.options)
        self.assertEqual(status, 1, output)
        self.assertEqual(verdict(stdout), "centroid: FAIL, 2 problems", output)


MIRROR_CHECK = Check(
    "centroid", "dt_pmos_mirror",
    ["--by", "drain", "--gate", "gate", "--source", "vdd", "--dummy", "vdd",
     *[argument for output in "abcde" for argument in ("--device", f"out_{output}")]],
    draw_mirror, folder="mirror",
)


class MirrorCases(CaseTests, unittest.TestCase):
    check = MIRROR_CHECK


add_case_tests(MirrorCases)


class MirrorInputs(PrintedFigures, InputTests, unittest.TestCase):
    check = MIRROR_CHECK

    def test_drain_mode_without_gate_fails(self):
        options = ["--by", "drain", "--source", "vdd", "--dummy", "vdd", "--device", "out_a"]
        self.assertNotChecked(*MIRROR_CHECK.run(self.whole, *options), "--by drain needs --gate and --source")

    def test_gate_option_in_gate_mode_fails(self):
        options = ["--gate", "gate", "--dummy", "vdd", "--device", "out_a"]
        self.assertNotChecked(*MIRROR_CHECK.run(self.whole, *options), "--gate and --source go with --by drain")

    def test_source_given_as_device_fails(self):
        options = ["--cell", "dt_pmos_mirror", "--by", "drain", "--gate", "gate", "--source", "vdd", "--dummy", "nwell_dummy", "--device", "vdd"]
        self.assertNotChecked(*MIRROR_CHECK.run(self.whole, *options), "vdd is given as both a device and the source")

    def test_gate_given_as_source_fails(self):
        options = ["--cell", "dt_pmos_mirror", "--by", "drain", "--gate", "vdd", "--source", "vdd", "--dummy", "vdd", "--device", "out_a"]
        self.assertNotChecked(*MIRROR_CHECK.run(self.whole, *options), "vdd is given as both the gate and the dummy or the source")

    def test_diode_without_fingers_fails(self):
        # The default mirror has no diode, so a device named after the gate finds no finger.
        status, stdout, output = MIRROR_CHECK.run(self.whole, *MIRROR_CHECK.options, "--device", "gate")
        self.assertEqual(status, 1, output)
        self.assertIn("FAIL gate has no finger", output)
        self.assertEqual(verdict(stdout), "centroid: FAIL, 1 problem", output)

    def test_unequal_lengths_against_hand_calculation(self):
        # The mirror fingers of a b c d e e d c b a stand two to an island, half a finger pitch
        # either side of its centre, and out_c's first finger is 2400 nm long. Each output's
        # centroid is weighed by finger area and taken from the centre of the gates' extent.
        devices = {f"out_{output}": [] for output in "abcde"}
        for slot, output in enumerate("abcdeedcba"):
            x = slot // 2 * ISLAND_PITCH + (FINGER_PITCH // 2 if slot % 2 else -FINGER_PITCH // 2)
            devices[f"out_{output}"].append((x, 2400 if slot == 2 else MIRROR_LENGTH))
        expected = hand_offsets(devices)
        left, right = gate_span([finger for fingers in devices.values() for finger in fingers])
        drawn = self.folder / "unequal.gds"
        draw_mirror({"mirror": {"finger": [{"index": 3, "length": 2400}]}}, drawn)
        status, _, output = MIRROR_CHECK.run(drawn, *MIRROR_CHECK.options)
        self.assertEqual(status, 1, output)
        self.assertPrinted(output, expected, span=(right - left, MIRROR_HEIGHT))
        self.assertIn(f"FAIL centroid of out_c is {abs(expected['out_c']):.3f} nm off the array centre, past 5 nm", output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
