"""GDS reading shared by the layout checks."""

import argparse
import math
import sys
from fractions import Fraction

try:
    import klayout.db as db
except ImportError:
    db = None

SKY130 = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "pnp": (82, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}
TEXT_PURPOSE = 5
PIN_PURPOSE = 16
LABELLED = ["li1", "met1", "met2"]


class CannotCheck(Exception):
    pass


def interior_point(polygon):
    # A vertex average of a convex part always lies inside the polygon.
    part = polygon.decompose_convex()[0]
    points = list(part.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def hole_polygons(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def area_moments(polygon):
    """Twice the area and six times the first moments of a polygon less its holes, exact in database units
    and whichever way its contours run."""
    contours = [(1, list(polygon.each_point_hull()))] + [(-1, list(polygon.each_point_hole(i))) for i in range(polygon.holes())]
    total = [0, 0, 0]
    for sign, points in contours:
        twice_area = moment_x = moment_y = 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            twice_area += cross
            moment_x += (a.x + b.x) * cross
            moment_y += (a.y + b.y) * cross
        orientation = sign if twice_area > 0 else -sign
        total[0] += orientation * twice_area
        total[1] += orientation * moment_x
        total[2] += orientation * moment_y
    return tuple(total)


def area_centre(polygons):
    """Area centroid of a set of polygons as exact fractions, which weighs each polygon by its area."""
    twice_area = moment_x = moment_y = 0
    for polygon in polygons:
        polygon_area, polygon_x, polygon_y = area_moments(polygon)
        twice_area += polygon_area
        moment_x += polygon_x
        moment_y += polygon_y
    return Fraction(moment_x, 3 * twice_area), Fraction(moment_y, 3 * twice_area)


def box_centre(box):
    return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def centroid_offsets(members, centroid, centre, nm, limit_nm, part, around):
    """Figures and problems of each device's centroid offset from the centre, and the worst offset.

    members maps each device to its parts, and centroid gives the centroid of a device's parts in
    database units; part and around name a part and what the centre is of, for the messages.
    """
    figures = []
    problems = []
    offsets = []
    for device, parts in members.items():
        if not parts:
            problems.append(f"{device} has no {part}")
            continue
        x, y = centroid(parts)
        dx = float(x - centre[0]) * nm
        dy = float(y - centre[1]) * nm
        offset = math.hypot(dx, dy)
        offsets.append((offset, device))
        figures.append(f"centroid {device}: {plural(len(parts), part)}, offset {offset:.3f} nm (dx {dx:.3f}, dy {dy:.3f})")
        if offset > limit_nm:
            problems.append(f"centroid of {device} is {offset:.3f} nm off the {around} centre, past {limit_nm:g} nm")
    if offsets:
        worst = max(offsets, key=lambda item: item[0])
        figures.append(f"worst centroid: {worst[1]}, {worst[0]:.3f} nm, limit {limit_nm:g} nm")
    return figures, problems


class Layout:
    """One cell of a GDS, its drawn layers, its nets and the labels on them."""

    def __init__(self, path, cell_name, required, optional=()):
        # file and cell
        if not path.is_file():
            raise CannotCheck(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CannotCheck(f"{path} is not a readable GDS ({str(error).splitlines()[0]})")
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise CannotCheck(f"{path} has no cell {cell_name}")
        self.nm = self.layout.dbu * 1000

        # layers
        self.indexes = {}
        for name in list(required) + list(optional):
            layer, datatype = SKY130[name]
            index = self.layout.find_layer(layer, datatype)
            if index is None or self.region_of(index).is_empty():
                if name in required:
                    raise CannotCheck(f"layer {name} ({layer}/{datatype}) is missing from {cell_name}")
                continue
            self.indexes[name] = index
        self.regions = {name: self.region_of(index) for name, index in self.indexes.items()}

    def region_of(self, index):
        return db.Region(self.cell.begin_shapes_rec(index))

    def region(self, name):
        """A drawn layer, empty when an optional layer is absent."""
        return self.regions.get(name, db.Region())

    def connect(self, conductors, contacts, derived=None):
        """Extracts the nets; derived maps a conductor's name to a function of the drawn layers."""
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        drawn = {name: self.l2n.make_layer(index, name) for name, index in self.indexes.items()}
        for name, make in (derived or {}).items():
            drawn[name] = make(drawn)
            self.l2n.register(drawn[name], name)

        # conductors, pins and contacts
        self.conductors = {name: drawn[name] for name in conductors if name in drawn}
        for region in self.conductors.values():
            self.l2n.connect(region)
        for name in LABELLED:
            pin = self.layout.find_layer(SKY130[name][0], PIN_PURPOSE)
            if pin is not None and name in self.conductors:
                region = self.l2n.make_layer(pin, f"{name}_pin")
                self.l2n.connect(region)
                self.l2n.connect(self.conductors[name], region)
        for lower, upper in contacts:
            if lower in self.conductors and upper in self.conductors:
                self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        if layer not in self.conductors:
            return None
        net = self.l2n.probe_net(self.conductors[layer], point)
        return None if net is None else (net.circuit().name, net.cluster_id)

    def read_labels(self, required):
        """Reads the text labels of the metals; a required name that labels no net stops the check."""
        self.labels = {}
        self.label_problems = []
        for layer in LABELLED:
            index = self.layout.find_layer(SKY130[layer][0], TEXT_PURPOSE)
            if index is None:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_text():
                    text = shapes.shape().text.transformed(shapes.trans())
                    net = self.net_at(layer, text.trans.disp.to_p())
                    if net is None:
                        self.label_problems.append(f"label {text.string} lies on no {layer} shape")
                    else:
                        self.labels.setdefault(net, set()).add(text.string)
                shapes.next()
        named = set().union(*self.labels.values()) if self.labels else set()
        for name in required:
            if name not in named:
                raise CannotCheck(f"label {name} is missing or lies on no metal")

    def shared_labels(self):
        return ["labels " + " and ".join(sorted(names)) + " are on one net" for names in self.labels.values() if len(names) > 1]

    def net_name(self, layer, point):
        """The label of the net at a point, or a reason why there is none."""
        net = self.net_at(layer, point)
        names = sorted(self.labels.get(net, ())) if net is not None else []
        if len(names) == 1:
            return names[0], None
        if not names:
            return None, "on no labelled net"
        return None, "on a net labelled " + " and ".join(names)

    def place(self, polygon):
        """Where a polygon lies, as its bounding box centre in nm."""
        x, y = box_centre(polygon.bbox())
        return f"({float(x) * self.nm:.0f}, {float(y) * self.nm:.0f}) nm"


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors end in the check's verdict line."""

    def __init__(self, check_name, **options):
        super().__init__(**options)
        self.check_name = check_name

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        print(f"{self.check_name}: FAIL, not checked")
        sys.exit(2)


def report(name, gds, cell_name, run):
    """Runs a layout check on a GDS file, which needs klayout; returns the exit status."""
    print(f"{name}: {gds}, cell {cell_name}")
    if db is None:
        print(f"{name}: {sys.executable} has no klayout module; set PYTHON_EXE to a Python that has it", file=sys.stderr)
        print(f"{name}: FAIL, not checked")
        return 2
    return run_check(name, run)


def run_check(name, run):
    """Runs a check and prints its figures, its problems and its verdict; returns the exit status."""
    try:
        figures, problems = run()
    except CannotCheck as reason:
        print(f"{name}: can't check: {reason}", file=sys.stderr)
        print(f"{name}: FAIL, not checked")
        return 2
    except Exception as error:
        print(f"{name}: the check broke: {type(error).__name__}: {error}", file=sys.stderr)
        print(f"{name}: FAIL, not checked")
        return 2

    # figures, problems and verdict
    for line in figures:
        print(line)
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        print(f"{name}: FAIL, {plural(len(problems), 'problem')}")
        return 1
    print(f"{name}: PASS")
    return 0
