"""Runs a bench deck with the sheet resistance of res_xhigh_po scaled by its model card's TC."""

import ast
import math
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
INCLUDE_LINE = re.compile(r"(?m)^\.include\s+\"?(\S*/parameters_res_(?:nom|low|high)\.spice)\"?[ \t]*$")
SHEET_LINE = re.compile(rf"(?m)^\.param\s+{PARAMETER}\s*=\s*\{{([^{{}}]*)\}}(.*)$")
HEADER_PARAM = re.compile(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)[ \t]*$")

# the card's TC about 25 C, tc1 per kelvin at a sheet resistance rs
CARD_TEMP = 25.0
TC2 = 2.7e-6

# figures as ngspice's print gives them, and the deck's print lines
FIGURE_LINE = re.compile(r"(?m)^(\w+) = (.*?)[ \t]*$")
PRINT_LINE = re.compile(r"(?mi)^[ \t]*print[ \t]+(.*?)[ \t]*$")
NAME = re.compile(r"\w+")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class CardFailed(Exception):
    pass


def tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def factor(sheet, temp):
    delta = temp - CARD_TEMP
    return 1 + tc1(sheet) * delta + TC2 * delta**2


def evaluate(expression, names):
    """An arithmetic expression of numbers and the header's parameters."""

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise CardFailed(f"can't evaluate {ast.unparse(node)!r} in the sheet resistance {expression!r}")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise CardFailed(f"the sheet resistance {expression!r} is no expression") from None
    return value(tree.body)


def only_one(pattern, text, what):
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise CardFailed(f"{len(found)} {what}, not exactly one")
    return found[0]


def deck_figures(body):
    """The names that the deck's print lines print."""
    names = []
    for line in PRINT_LINE.findall(body):
        for name in line.split():
            if not NAME.fullmatch(name):
                raise CardFailed(f"the deck prints {name!r}, which is no figure's name")
            names.append(name.lower())
    if not names:
        raise CardFailed("the deck prints no figures")
    return names


def check_figures(log, names):
    """Each of the deck's figures must be in the log, and every value printed under it a finite number."""
    printed = set()
    for name, text in FIGURE_LINE.findall(log):
        name = name.lower()
        if name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise CardFailed(f"{name} = {text} is no number") from None
        if not math.isfinite(value):
            raise CardFailed(f"{name} = {text} is no finite number")
        printed.add(name)
    missing = [name for name in names if name not in printed]
    if missing:
        raise CardFailed(f"ngspice printed no {', '.join(missing)}")


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise CardFailed("SIGNOFF_TEMP is not set")
    try:
        temp = float(text)
    except ValueError:
        raise CardFailed(f"SIGNOFF_TEMP {text!r} is no number") from None
    if not math.isfinite(temp):
        raise CardFailed(f"SIGNOFF_TEMP {text!r} is no temperature")
    return temp


def scaled_header(header, folder, temp):
    """The header with the resistor parameters replaced by a copy whose sheet resistance carries the TC.
    Returns the header, the nominal sheet resistance and the factor."""
    include = only_one(INCLUDE_LINE, header, "includes of the kit's parameters_res file in the header")
    parameters = Path(include[1]).read_text()
    sheet_line = only_one(SHEET_LINE, parameters, f"lines of {PARAMETER} in {include[1]}")

    names = {name.lower(): value for name, value in HEADER_PARAM.findall(header)}
    for name, text in names.items():
        try:
            names[name] = float(text)
        except ValueError:
            names[name] = math.nan
    sheet = evaluate(sheet_line[1], names)
    if not math.isfinite(sheet) or sheet <= 0:
        raise CardFailed(f"the sheet resistance {sheet_line[1]!r} gives {sheet}")
    scale = factor(sheet, temp)

    copy = folder / "parameters_res_card.spice"
    line = f".param {PARAMETER} = {{({sheet_line[1]})*{scale!r}}}{sheet_line[2]}"
    copy.write_text(parameters[:sheet_line.start()] + line + parameters[sheet_line.end():])
    return header[:include.start()] + f".include {copy}" + header[include.end():], sheet, scale


def run(deck_path):
    try:
        header_path, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise CardFailed(f"{missing.args[0]} is not set") from None
    temp = temperature()
    header, sheet, scale = scaled_header(header_path.read_text(), folder, temp)

    # Without signoff's start-up file, ngspice would run without the kit's compatibility mode.
    start_up = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent"), ".spiceinit")
    if not start_up.is_file():
        raise CardFailed("SPICE_USERINIT_DIR holds no .spiceinit")

    # title, the scaled header, the cells, and the deck without its own title
    body = Path(deck_path).read_text().split("\n", 1)[1]
    names = deck_figures(body)
    deck = folder / "run.sp"
    deck.write_text(f"* {Path(deck_path).stem} with the card's TC at {temp:g} C\n{header}\n.include {netlist}\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    print(log)
    print(f"card_sheet_ohm = {sheet!r}")
    print(f"card_factor = {scale!r}")

    # ngspice's own errors void the run in signoff, which reads this log.
    if done.returncode != 0:
        raise CardFailed(f"ngspice exit code {done.returncode}; see {folder / 'run.log'}")
    check_figures(log, names)


def main():
    if len(sys.argv) != 2:
        print("usage: card_tc.py DECK", file=sys.stderr)
        return 2
    try:
        run(sys.argv[1])
    except (CardFailed, OSError) as error:
        print(f"card_tc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
