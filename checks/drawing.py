"""Drawing helpers for the layout checks' test cases."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}

CONTACT = 170
CONTACT_PITCH = 500
VIA = 150


def box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def grow(b, by):
    return (b[0] - by, b[1] - by, b[2] + by, b[3] + by)


def ring(outline, width):
    x0, y0, x1, y1 = outline
    return [box(x0, y0, x1, y0 + width), box(x0, y1 - width, x1, y1), box(x0, y0, x0 + width, y1), box(x1 - width, y0, x1, y1)]


def square(x, y, size=CONTACT):
    return box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def squares(area, margin=0):
    """Contacts on their pitch, centred in an area."""
    def fit(length):
        room = length - 2 * margin - CONTACT
        return room // CONTACT_PITCH + 1 if room >= 0 else 0

    x0, y0, x1, y1 = area
    columns, rows = fit(x1 - x0), fit(y1 - y0)
    start_x = x0 + (x1 - x0 - ((columns - 1) * CONTACT_PITCH + CONTACT)) // 2
    start_y = y0 + (y1 - y0 - ((rows - 1) * CONTACT_PITCH + CONTACT)) // 2
    return [
        box(start_x + c * CONTACT_PITCH, start_y + r * CONTACT_PITCH, start_x + c * CONTACT_PITCH + CONTACT, start_y + r * CONTACT_PITCH + CONTACT)
        for r in range(rows)
        for c in range(columns)
    ]


def gate_contact(drawing, x, y, contacted=True):
    """A poly head's contact at (x, y) under npc and li1, and with mcon and met1 when contacted."""
    contact = square(x, y)
    drawing.draw("licon", contact)
    drawing.draw("npc", grow(contact, 100))
    drawing.draw("li1", grow(contact, 80))
    if contacted:
        drawing.draw("mcon", contact)
        drawing.draw("met1", grow(contact, 60))


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def known(table, keys, what):
    unknown = set(table) - keys
    if unknown:
        raise ValueError(f"unknown {what} keys: {', '.join(sorted(unknown))}")


class Drawing:
    def __init__(self, cell_name, omit=(), layers=LAYERS):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)
        self.layers = layers
        self.omit = set(omit)
        unknown = self.omit - set(layers)
        if unknown:
            raise ValueError(f"unknown layers to omit: {', '.join(sorted(unknown))}")
        self.drawn = []

    def draw(self, layer, *boxes):
        if layer in self.omit:
            return
        index = self.layout.layer(*self.layers[layer])
        for b in boxes:
            self.cell.shapes(index).insert(db.Box(*b))
            self.drawn.append(b)

    def pin(self, layer, area, name):
        number, _ = self.layers[layer]
        self.draw(layer, area)
        if layer in self.omit:
            return
        self.cell.shapes(self.layout.layer(number, 16)).insert(db.Box(*area))
        centre = ((area[0] + area[2]) // 2, (area[1] + area[3]) // 2)
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.Text(name, db.Trans(db.Vector(*centre))))

    def extent(self):
        return bounds(self.drawn)

    def write(self, path):
        self.layout.write(str(path))
