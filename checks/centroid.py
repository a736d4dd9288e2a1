#!/usr/bin/env python3
"""Centroid check of interdigitated MOS devices, read from their GDS."""

import sys
from collections import Counter, namedtuple
from pathlib import Path

from layout import CannotCheck, Layout, Parser, area_centre, box_centre, centroid_offsets, db, interior_point, plural, report

REQUIRED = ["diff", "poly", "licon", "li1"]
OPTIONAL = ["tap", "mcon", "met1", "via", "met2"]
CONDUCTORS = ["sd", "poly", "tap", "licon", "li1", "mcon", "met1", "via", "met2"]
CONTACTS = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]

Finger = namedtuple("Finger", "gate net reason strips")


class Pair(Layout):
    def __init__(self, path, cell_name, names):
        super().__init__(path, cell_name, REQUIRED, OPTIONAL)
        # The channel is cut out of the diffusion so that a gate doesn't join its source to its drain.
        self.connect(CONDUCTORS, CONTACTS, {"sd": lambda drawn: drawn["diff"] - drawn["poly"]})
        self.read_labels(names)


def gates_of(pair):
    gates = (pair.region("diff") & pair.region("poly")).merged()
    if gates.is_empty():
        raise CannotCheck("no gate found: no poly crosses the diffusion")
    return gates


def centroid_figures(pair, fingers, limit_nm, around):
    """The extent of the devices' gates, dummies left out, and each device's centroid offset from its centre."""
    figures = []
    placed = [gate for gates in fingers.values() for gate in gates]
    centre = None
    if placed:
        extent = db.Region(placed).bbox()
        centre = box_centre(extent)
        figures.append(f"{around}: {plural(len(placed), 'finger')}, gates span {extent.width() * pair.nm:.0f} x {extent.height() * pair.nm:.0f} nm")
    offset_figures, problems = centroid_offsets(fingers, area_centre, centre, pair.nm, limit_nm, "finger", around)
    return figures + offset_figures, problems


def check(pair, devices, dummy, limit_nm):
    problems = list(pair.label_problems) + pair.shared_labels()

    # fingers and their gate nets
    fingers = {device: [] for device in devices}
    dummies = 0
    for gate in gates_of(pair).each():
        net, reason = pair.net_name("poly", interior_point(gate))
        if net == dummy:
            dummies += 1
        elif net in fingers:
            fingers[net].append(gate)
        else:
            reason = reason or f"on {net}, not on {', '.join(devices)} or {dummy}"
            problems.append(f"finger at {pair.place(gate)} can't be assigned: its gate is {reason}")

    # centroids
    figures, offset_problems = centroid_figures(pair, fingers, limit_nm, "pair")
    problems += offset_problems
    figures.append(f"dummies: {dummies} on {dummy}")

    return figures, problems


def strips_beside(strips, gate):
    """The source and drain strips that share a side with a gate, not only a corner."""
    sides = db.Edges(gate)
    return [strip for strip in strips.interacting(db.Region(gate)).each() if not (db.Edges(strip) & sides).is_empty()]


def drain_device(pair, finger, series, source, devices):
    """The device that a finger's drain leads to, directly or through one series finger, or why there is none."""
    if len(finger.strips) != 2:
        return None, f"its gate has {plural(len(finger.strips), 'strip')} beside it, not 2"
    drains = [strip for strip in finger.strips if pair.labels.get(strip) != {source}]
    if not drains:
        return None, f"both its strips are on {source}"
    if len(drains) == 2:
        return None, f"neither of its strips is on {source}"

    # labelled drain
    drain = drains[0]
    if drain in pair.labels:
        names, route = pair.labels[drain], "is on"

    # unlabelled drain, through the series fingers on it
    else:
        ahead = series.get(drain, [])
        if not ahead:
            return None, "its drain is on no labelled net and reaches no other finger"
        names, route = set(), "reaches"
        for other in ahead:
            beyond = [strip for strip in other.strips if strip != drain]
            if not beyond or any(strip not in pair.labels for strip in beyond):
                return None, f"its drain reaches no labelled net through the finger at {pair.place(other.gate)}"
            for strip in beyond:
                names |= pair.labels[strip]

    if len(names) > 1:
        return None, f"its drain {route} {' and '.join(sorted(names))}"
    name = next(iter(names))
    if name not in devices:
        return None, f"its drain {route} {name}, not {', '.join(devices)}"
    return name, None


def check_by_drain(pair, devices, gate_nets, source, dummy, limit_nm):
    problems = list(pair.label_problems) + pair.shared_labels()

    # fingers, their gate nets and the nets of the strips beside them
    strips = (pair.region("diff") - pair.region("poly")).merged()
    fingers = []
    for gate in gates_of(pair).each():
        net, reason = pair.net_name("poly", interior_point(gate))
        nets = [pair.net_at("sd", interior_point(strip)) for strip in strips_beside(strips, gate)]
        fingers.append(Finger(gate, net, reason, nets))

    # series fingers by the nets of their strips
    # A finger on a shared gate that meets a drain is in parallel with its finger, not in series.
    series = {}
    for finger in fingers:
        if finger.net not in gate_nets:
            for strip in set(finger.strips):
                series.setdefault(strip, []).append(finger)

    # fingers on the shared gate by their drains
    members = {device: [] for device in devices}
    dummies = 0
    others = Counter()
    for finger in fingers:
        if finger.net in gate_nets:
            device, reason = drain_device(pair, finger, series, source, devices)
        elif finger.net == dummy:
            dummies += 1
            continue
        elif finger.net is not None:
            others[finger.net] += 1
            continue
        else:
            device, reason = None, f"its gate is {finger.reason}"
        if device is None:
            problems.append(f"finger at {pair.place(finger.gate)} can't be assigned: {reason}")
        else:
            members[device].append(finger.gate)

    # centroids
    figures, offset_problems = centroid_figures(pair, members, limit_nm, "array")
    problems += offset_problems
    figures.append(f"dummies: {dummies} on {dummy}")
    if others:
        figures.append("left out: " + ", ".join(f"{plural(count, 'finger')} on {net}" for net, count in sorted(others.items())))

    return figures, problems


def main():
    parser = Parser("centroid", description="Checks that interdigitated MOS devices share their centroid.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="dt_nmos_pair")
    parser.add_argument("--by", choices=["gate", "drain"], default="gate", help="tell the devices apart by their gate nets, or by where their drains lead")
    parser.add_argument("--device", action="append", required=True, help="gate net of a device, or with --by drain the net its drains lead to; give each device once")
    parser.add_argument("--dummy", required=True, help="gate net of the dummy fingers")
    parser.add_argument("--gate", action="append", help="with --by drain, a gate net that the devices share; give it twice for devices on two gate nets")
    parser.add_argument("--source", help="with --by drain, the source net of the devices")
    parser.add_argument("--limit", type=float, default=5.0, help="largest centroid offset in nm")
    arguments = parser.parse_args()
    devices = list(dict.fromkeys(arguments.device))
    if arguments.dummy in devices:
        parser.error(f"{arguments.dummy} is given as both a device and the dummy")

    # options of the drain mode
    by_drain = arguments.by == "drain"
    if not by_drain and (arguments.gate or arguments.source):
        parser.error("--gate and --source go with --by drain")
    if by_drain and not (arguments.gate and arguments.source):
        parser.error("--by drain needs --gate and --source")
    # A device may be named after a gate net: it is the diode whose drain is on that gate.
    if by_drain:
        gates = list(dict.fromkeys(arguments.gate))
        if arguments.source in devices:
            parser.error(f"{arguments.source} is given as both a device and the source")
        for gate in gates:
            if gate in (arguments.dummy, arguments.source):
                parser.error(f"{gate} is given as both the gate and the dummy or the source")

    def run():
        if not by_drain:
            return check(Pair(arguments.gds, arguments.cell, devices + [arguments.dummy]), devices, arguments.dummy, arguments.limit)
        names = list(dict.fromkeys(devices + [arguments.dummy, *gates, arguments.source]))
        pair = Pair(arguments.gds, arguments.cell, names)
        return check_by_drain(pair, devices, gates, arguments.source, arguments.dummy, arguments.limit)

    return report("centroid", arguments.gds, arguments.cell, run)


if __name__ == "__main__":
    sys.exit(main())
