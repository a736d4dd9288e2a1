#!/usr/bin/env python3
"""Resistor check: the segments in the extracted netlists of the resistor cells realise the design point."""

import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from layout import CannotCheck, Parser, plural, run_check

CELLS = ["dt_resistor_core:r2,r5", "dt_resistor_divider:r3,r4"]
GROUND = "vss"
WEIGHT = ("r3", "r4")
SIZE_LIMIT = 0.01
WEIGHT_LIMIT = 0.0005

# signoff names its wiring parasitics Cw and Rw; a bare R or C would be a device of the cell
WIRING_CAPACITOR = "Cw"
WIRING_RESISTOR = "Rw"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
WIDTH_TAG = re.compile(r"_(\d+)p(\d+)")
NAMES_SHOWN = 6


@dataclass
class Resistor:
    name: str
    model: str
    units: int
    width: float
    length: float
    ohms: float


@dataclass(eq=False)
class Segment:
    name: str
    ends: tuple
    width: float
    length: float
    line: int


@dataclass
class Netlist:
    cell: str
    ports: list
    segments: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    capacitors: int = 0
    unknown: list = field(default_factory=list)


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


def read_design_point(path):
    """The resistors of the design point by name, and its weight."""
    if not path.is_file():
        raise CannotCheck(f"{path}: no such file")
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CannotCheck(f"{path} is not a readable design point ({error})")
    if not data:
        raise CannotCheck(f"{path} is empty")
    if not number(data.get("weight")):
        raise CannotCheck(f"{path} has no number weight")
    tables = data.get("resistor")
    if not isinstance(tables, list) or not tables:
        raise CannotCheck(f"{path} has no [[resistor]] tables")

    resistors = {}
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise CannotCheck(f"{path}: resistor {index} is not a table")
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise CannotCheck(f"{path}: resistor {index} has no name")
        if name in resistors:
            raise CannotCheck(f"{path}: resistor {name} is given twice")
        if not isinstance(table.get("model"), str) or not table["model"]:
            raise CannotCheck(f"{path}: resistor {name} has no model")
        if not isinstance(table.get("units"), int) or isinstance(table["units"], bool) or table["units"] < 1:
            raise CannotCheck(f"{path}: resistor {name} has no whole number of units")
        for key in ("width_um", "length_um", "ohms"):
            if not number(table.get(key)) or table[key] <= 0:
                raise CannotCheck(f"{path}: resistor {name} has no positive {key}")
        resistors[name] = Resistor(name, table["model"], table["units"], table["width_um"], table["length_um"], table["ohms"])
    return resistors, data["weight"]


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([index, stripped])
    return lines


def read_value(text, path, line):
    if not NUMBER.fullmatch(text):
        raise CannotCheck(f"{path} line {line}: {text!r} is not a number")
    return float(text)


def read_segment(tokens, path, line, models):
    """A resistor segment of a known model, or None for a subcircuit of another model."""
    settings = []
    while tokens and "=" in tokens[-1]:
        settings.append(tokens.pop())
    if len(tokens) < 3:
        raise CannotCheck(f"{path} line {line}: {tokens[0]} has no terminals or no model")
    name, nodes, model = tokens[0], tokens[1:-1], tokens[-1]

    # the width is in the model's name (sky130_fd_pr__res_xhigh_po_1p41) or in w
    base = model
    width = None
    for known in models:
        tag = WIDTH_TAG.fullmatch(model[len(known):]) if model.startswith(known) else None
        if tag:
            base = known
            width = float(f"{tag.group(1)}.{tag.group(2)}")
    if base not in models:
        return None
    parameters = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        parameters[key.lower()] = read_value(value, path, line)
    allowed = {"l"} if width is not None else {"l", "w"}
    for key in parameters:
        if key not in allowed:
            raise CannotCheck(f"{path} line {line}: {name} has {key}=, which this check does not read")
    if "l" not in parameters or (width is None and "w" not in parameters):
        raise CannotCheck(f"{path} line {line}: {name} lacks its {'l' if 'l' not in parameters else 'w'}")
    if len(nodes) != 3:
        raise CannotCheck(f"{path} line {line}: {name} has {len(nodes)} terminals, and a {base} has 3")
    width = parameters.get("w", width)
    return Segment(name, (nodes[0], nodes[1]), width, parameters["l"], line)


def read_netlist(path, cell, models):
    if not path.is_file():
        raise CannotCheck(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CannotCheck(f"{path} is not a text netlist")
    lines = [(line, content) for line, content in logical_lines(text) if content and not content.startswith("*")]
    if not lines:
        raise CannotCheck(f"{path} is empty")

    netlist = None
    ended = False
    for line, content in lines:
        tokens = content.split()
        head = tokens[0].lower()
        if ended:
            raise CannotCheck(f"{path} line {line}: {tokens[0]} after .ends")

        # subcircuit lines
        if head == ".subckt":
            if netlist is not None:
                raise CannotCheck(f"{path} line {line}: a second .subckt")
            if len(tokens) < 2 or tokens[1] != cell:
                raise CannotCheck(f"{path} line {line}: the subcircuit is not {cell}")
            netlist = Netlist(cell, tokens[2:])
            continue
        if head == ".ends":
            if netlist is None or tokens[1:] not in ([], [cell]):
                raise CannotCheck(f"{path} line {line}: {content!r} does not close {cell}")
            ended = True
            continue
        if netlist is None:
            raise CannotCheck(f"{path} line {line}: {tokens[0]} before .subckt {cell}")

        # elements
        if not tokens[0][0].isalpha():
            raise CannotCheck(f"{path} line {line}: can't read {content!r}")
        if tokens[0].startswith((WIRING_CAPACITOR, WIRING_RESISTOR)):
            if len(tokens) != 4:
                raise CannotCheck(f"{path} line {line}: {tokens[0]} does not have two nodes and a value")
            read_value(tokens[3], path, line)
            if tokens[0].startswith(WIRING_RESISTOR):
                netlist.wires.append((tokens[1], tokens[2]))
            else:
                netlist.capacitors += 1
            continue
        if head.startswith("x"):
            segment = read_segment(tokens, path, line, models)
            if segment is not None:
                netlist.segments.append(segment)
                continue
        netlist.unknown.append(f"line {line}: {content}")

    if netlist is None:
        raise CannotCheck(f"{path} has no .subckt {cell}")
    if not ended:
        raise CannotCheck(f"{path} has no .ends, so it may be cut short")
    return netlist


class Nets:
    """Nets joined by wiring resistors, each named after a port on it where there is one."""

    def __init__(self, netlist):
        self.parent = {}
        for a, b in netlist.wires:
            self.parent[self.find(a)] = self.find(b)
        self.names = {}
        self.joined_ports = []
        for port in netlist.ports:
            root = self.find(port)
            if root in self.names:
                self.joined_ports.append((self.names[root], port))
            else:
                self.names[root] = port

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def __call__(self, net):
        root = self.find(net)
        return self.names.get(root, root)


def trace(resistor, netlist, incidence, net_of, problems):
    """The segments on the chain from NAME_a to NAME_b, and whether it reaches NAME_b."""
    start, end = f"{resistor}_a", f"{resistor}_b"
    ports = {net_of(port) for port in netlist.ports}
    at = net_of(start)
    if at == net_of(end):
        problems.append(f"{resistor}: {start} and {end} are one net in {netlist.cell}")
        return [], False
    chain = []
    came = None
    while True:
        onward = [segment for segment in incidence.get(at, []) if segment is not came]
        if at == net_of(end):
            if onward:
                problems.append(f"{resistor}: {end} carries {plural(len(onward), 'more segment')} beside the chain's last")
            return chain, not onward
        if chain and at in ports:
            problems.append(f"{resistor}: the chain from {start} runs into {at} after {plural(len(chain), 'segment')}, not into {end}")
            return chain, False
        if not onward:
            if chain:
                problems.append(f"{resistor}: the chain from {start} ends at {at} after {plural(len(chain), 'segment')}, short of {end}")
            else:
                problems.append(f"{resistor}: no segment on {start}")
            return chain, False
        if len(onward) > 1 and not chain:
            problems.append(f"{resistor}: {start} has {len(onward)} segments, and a chain starts with one")
            return chain, False
        if len(onward) > 1:
            problems.append(f"{resistor}: the chain branches at {at} into {len(onward)} segments after {plural(len(chain), 'segment')}")
            return chain, False
        segment = onward[0]
        chain.append(segment)
        a, b = (net_of(net) for net in segment.ends)
        at = b if a == at else a
        came = segment


def relative_error(value, design):
    return value / design - 1


def size_figures(resistor, design, chain, problems):
    """The figure line of a resistor, and its worst width and length errors as (error, segment)."""
    worst = {}
    for key, design_value, unit in (("w", design.width, "um"), ("l", design.length, "um")):
        values = [(relative_error(segment.width if key == "w" else segment.length, design_value), segment) for segment in chain]
        worst[key] = max(values, key=lambda item: abs(item[0]))
        past = [item for item in values if abs(item[0]) > SIZE_LIMIT]
        if past:
            off, segment = max(past, key=lambda item: abs(item[0]))
            problems.append(
                f"{resistor}: {plural(len(past), 'segment')} with {key} off {design_value:g} {unit} by more than {SIZE_LIMIT:.0%},"
                f" worst {segment.name} at {off:+z.3%}"
            )
    widths = sorted({segment.width for segment in chain})
    lengths = sorted({segment.length for segment in chain})
    squares = sum(segment.length / segment.width for segment in chain)

    def spread(values):
        return f"{values[0]:g} um" if len(values) == 1 else f"{values[0]:g} to {values[-1]:g} um"

    line = (
        f"{resistor}: {plural(len(chain), 'segment')} (design {design.units}), w {spread(widths)} (design {design.width:g}),"
        f" l {spread(lengths)} (design {design.length:g}), {squares:.2f} squares,"
        f" worst w {worst['w'][0]:+z.3%} at {worst['w'][1].name}, worst l {worst['l'][0]:+z.3%} at {worst['l'][1].name}"
    )
    return line, worst, squares


def listed(segments):
    names = [segment.name for segment in segments]
    return ", ".join(names[:NAMES_SHOWN]) + (f" and {len(names) - NAMES_SHOWN} more" if len(names) > NAMES_SHOWN else "")


def check_cell(netlist, resistors, design, figures, problems):
    """Traces each resistor of a cell; returns each traced resistor's chain and whether it is whole."""
    cell = netlist.cell
    for resistor in resistors:
        for port in (f"{resistor}_a", f"{resistor}_b"):
            if port not in netlist.ports:
                problems.append(f"{resistor}: port {port} is missing from {cell}")
    if GROUND not in netlist.ports:
        problems.append(f"port {GROUND} is missing from {cell}")
    for line in netlist.unknown:
        problems.append(f"{cell} holds a device this check does not know, {line}")

    net_of = Nets(netlist)
    for first, second in net_of.joined_ports:
        problems.append(f"ports {first} and {second} of {cell} are joined by wiring")
    dummies = [segment for segment in netlist.segments if all(net_of(net) == GROUND for net in segment.ends)]
    working = [segment for segment in netlist.segments if segment not in dummies]
    incidence = {}
    for segment in working:
        for net in segment.ends:
            incidence.setdefault(net_of(net), []).append(segment)
    wiring = f", {plural(len(netlist.wires), 'wiring resistor')} taken as wire" if netlist.wires else ""
    figures.append(
        f"{cell}: {plural(len(netlist.segments), 'segment')}, {len(dummies)} of them dummies on {GROUND},"
        f" {plural(netlist.capacitors, 'wiring capacitor')}{wiring}"
    )

    # one chain for each resistor
    chains = {}
    for resistor in resistors:
        if f"{resistor}_a" not in netlist.ports or f"{resistor}_b" not in netlist.ports:
            continue
        chain, whole = trace(resistor, netlist, incidence, net_of, problems)
        chains[resistor] = (chain, whole)
        if whole and len(chain) != design[resistor].units:
            problems.append(f"{resistor} has {plural(len(chain), 'segment')}, the design point {design[resistor].units}")

    # segments on no chain or on two
    owners = {}
    for resistor, (chain, _) in chains.items():
        for segment in chain:
            owners.setdefault(segment, []).append(resistor)
    stray = [segment for segment in working if segment not in owners]
    if stray:
        names = " or ".join(resistors)
        problems.append(f"{cell}: {plural(len(stray), 'segment')} on no chain of {names} ({listed(stray)})")
    shared = {}
    for segment, names in owners.items():
        if len(names) > 1:
            shared.setdefault(tuple(names), []).append(segment)
    for names, segments in shared.items():
        problems.append(f"{plural(len(segments), 'segment')} on the chains of both {' and '.join(names)} ({listed(segments)})")
    return chains


def check(directory, design_point, cells):
    design, weight = read_design_point(design_point)

    # every resistor of the design point in exactly one cell
    placed = [resistor for _, names in cells for resistor in names]
    for resistor in placed:
        if resistor not in design:
            raise CannotCheck(f"{resistor} is not a resistor of {design_point}")
        if placed.count(resistor) > 1:
            raise CannotCheck(f"{resistor} is given in two cells")
    for resistor in design:
        if resistor not in placed:
            raise CannotCheck(f"{resistor} of {design_point} is in none of the cells")
    for resistor in WEIGHT:
        if resistor not in design:
            raise CannotCheck(f"{design_point} has no {resistor}, which the weight needs")
    models = sorted({resistor.model for resistor in design.values()})
    if len(models) > 1:
        raise CannotCheck(f"the resistors of {design_point} are of {' and '.join(models)}, and l/w only compares one material")
    netlists = [(read_netlist(directory / f"{cell}.spice", cell, models), names) for cell, names in cells]

    figures = []
    problems = []
    chains = {}
    for netlist, names in netlists:
        chains.update(check_cell(netlist, names, design, figures, problems))

    # sizes of each resistor and the worst of all
    worst = {"w": [], "l": []}
    squares = {}
    for resistor in placed:
        chain, whole = chains.get(resistor, ([], False))
        if not chain:
            figures.append(f"{resistor}: no segment traced")
            continue
        line, resistor_worst, squares[resistor] = size_figures(resistor, design[resistor], chain, problems)
        figures.append(line)
        if not whole:
            del squares[resistor]
        for key in worst:
            worst[key].append((abs(resistor_worst[key][0]), resistor_worst[key][0], resistor, resistor_worst[key][1].name))
    for key in worst:
        if worst[key]:
            _, off, resistor, segment = max(worst[key], key=lambda item: item[0])
            figures.append(f"worst {key} error: {resistor}, {off:+z.3%} at {segment}, limit {SIZE_LIMIT:.0%}")

    # weight from squares, the sheet resistance cancelling
    upper, lower = WEIGHT
    title = f"weight {upper.upper()}/({upper.upper()}+{lower.upper()}) from the sums of l/w, all segments {models[0]}"
    if upper in squares and lower in squares:
        realised = squares[upper] / (squares[upper] + squares[lower])
        off = realised - weight
        figures.append(f"{title}: {realised:.6f}, design point {weight:.6f}, off by {off:+z.6f}, limit {WEIGHT_LIMIT:g}")
        if abs(off) > WEIGHT_LIMIT:
            problems.append(f"weight {realised:.6f} of {upper} and {lower} is {off:+z.6f} off the design point's {weight:.6f}, past {WEIGHT_LIMIT:g}")
    else:
        figures.append(f"{title}: not computed, the chain of {upper if upper not in squares else lower} is not whole")
    return figures, problems


def cell_spec(text):
    cell, _, names = text.partition(":")
    resistors = [name for name in names.split(",") if name]
    if not cell or not resistors:
        raise ValueError(text)
    return cell, resistors


def main():
    parser = Parser("resistors", description="Checks the extracted resistor segments against the design point.")
    parser.add_argument("extracted", type=Path, help="folder of the extracted netlists, CELL.spice")
    parser.add_argument("design_point", type=Path)
    parser.add_argument("--cell", action="append", metavar="CELL:NAME,NAME", help=f"a cell and its resistors; by default {' '.join(CELLS)}")
    arguments = parser.parse_args()
    try:
        cells = [cell_spec(text) for text in arguments.cell or CELLS]
    except ValueError as error:
        parser.error(f"{error.args[0]!r} is not CELL:NAME,NAME")

    def run():
        return check(arguments.extracted, arguments.design_point, cells)

    print(f"resistors: {arguments.extracted} against {arguments.design_point}")
    return run_check("resistors", run)


if __name__ == "__main__":
    sys.exit(main())
