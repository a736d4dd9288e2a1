"""Drawings of a pfet mirror row and its cascodes for the centroid check's drain cases."""

from drawing import VIA, Drawing, box, gate_contact, grow, known, ring, square, squares

LENGTH = 2000
CASCODE_LENGTH = 500
HEIGHT = 4000
STRIP = 1000
STRAP = 500
OVERHANG = 300
HEAD = 1300
HEAD_CONTACT = 900
BAR = 400
ISLAND_GAP = 1000
ROW_GAP = 2000
MARGIN = 1000
TAP = 500
BUS_PITCH = 700
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 180
FINGER_PITCH = LENGTH + STRIP
ISLAND_PITCH = 2 * LENGTH + 3 * STRIP + ISLAND_GAP
CASCODE_Y = HEIGHT + ROW_GAP
VDD_Y = HEIGHT // 2
OUTPUTS = "abcde"
DIODE = "g"

DEFAULT_PATTERN = "D a b c d e e d c b a D"
DEFAULT_LABELS = ["out_a", "out_b", "out_c", "out_d", "out_e", "gate", "gate2", "cascode", "vdd"]


def draw_diffusion(drawing, area):
    drawing.draw("diff", area)
    drawing.draw("psdm", grow(area, IMPLANT_ENCLOSURE))


def draw_gate(drawing, x, length, y0, up, contacted=True):
    """A vertical poly finger across a row's diffusion from y0, its head above the row or below."""
    top = y0 + HEIGHT
    span = (y0 - OVERHANG, top + HEAD) if up else (y0 - HEAD, top + OVERHANG)
    drawing.draw("poly", box(x - length // 2, span[0], x - length // 2 + length, span[1]))
    gate_contact(drawing, x, top + HEAD_CONTACT if up else y0 - HEAD_CONTACT, contacted)


def draw_strap(drawing, x, y0):
    """The contacted li1 and met1 down the middle of a source or drain strip of the row from y0."""
    area = box(x - STRAP // 2, y0 + 200, x + STRAP // 2, y0 + HEIGHT - 200)
    drawing.draw("licon", *squares(area, 120))
    drawing.draw("li1", area)
    drawing.draw("mcon", *squares(area, 120))
    drawing.draw("met1", area)


def draw_dummy(drawing, x, length, y0, up):
    """A dummy finger on its own island, its poly and both strips joined on li1; returns its strips."""
    reach = length // 2 + STRIP
    draw_diffusion(drawing, box(x - reach, y0, x + reach, y0 + HEIGHT))
    draw_gate(drawing, x, length, y0, up, contacted=False)
    bar = y0 + HEIGHT + HEAD_CONTACT if up else y0 - HEAD_CONTACT
    strips = (x - reach + STRIP // 2, x + reach - STRIP // 2)
    for strip in strips:
        drawing.draw("licon", *squares(box(strip - STRAP // 2, y0 + 200, strip + STRAP // 2, y0 + HEIGHT - 200), 120))
        drawing.draw("li1", box(strip - STRAP // 2, min(y0 + 200, bar), strip + STRAP // 2, max(y0 + HEIGHT - 200, bar)))
    drawing.draw("li1", box(strips[0] - STRAP // 2, bar - BAR // 2, strips[1] + STRAP // 2, bar + BAR // 2))
    return strips


def draw_mirror(case, path):
    """Draws a case's mirror into a GDS file.

    The pattern names the mirror fingers from left to right by their outputs, a to e, two to an
    island with their shared source in the middle, and D a dummy on its own island, allowed only
    at the ends. With the cascode row, a cascode finger stands above each drain and takes it to
    its output; without it, the drains go to their outputs directly. A finger's entry moves it by
    dx nm, gives it another length, joins its drain to vdd, or leaves its drain's way to the
    output open, by its index in the pattern.
    """
    known(case, {"expect", "says", "never_says", "options", "mirror"}, "case")
    mirror = case.get("mirror", {})
    known(mirror, {"pattern", "length", "cascode", "finger", "labels"}, "mirror")
    symbols = mirror.get("pattern", DEFAULT_PATTERN).split()
    # an output written with a 2 (b2) stands on the second gate net, gate2, with its head above the row
    second = {index for index, symbol in enumerate(symbols) if len(symbol) == 2 and symbol[0] in OUTPUTS and symbol[1] == "2"}
    symbols = [symbol[0] if index in second else symbol for index, symbol in enumerate(symbols)]
    outputs = [symbol for symbol in symbols if symbol != "D"]
    if second and mirror.get("cascode", True):
        raise ValueError("fingers on gate2 go only in a mirror without cascodes")
    if not set(outputs) <= set(OUTPUTS + DIODE) or "D" in symbols[1:-1] or not outputs or len(outputs) % 2:
        raise ValueError(f"pattern must be an even number of outputs a to e or diodes g, with D only at the ends: {symbols}")
    cascode = mirror.get("cascode", True)
    if cascode and DIODE in outputs:
        raise ValueError("a diode finger g goes only in a mirror without cascodes")
    default_length = mirror.get("length", LENGTH)
    changes = {}
    for finger in mirror.get("finger", []):
        known(finger, {"index", "dx", "length", "drain_to_vdd", "open"}, "finger")
        if not 0 <= finger["index"] < len(symbols):
            raise ValueError(f"finger index {finger['index']} is outside the pattern")
        changes[finger["index"]] = finger
    labels = mirror.get("labels", DEFAULT_LABELS)
    drawing = Drawing("dt_pmos_mirror")

    def labelled(layer, area, pin, net):
        drawing.draw(layer, area)
        if net in labels:
            drawing.pin(layer, pin, net)

    # islands of two mirror fingers, each drain with its cascode above
    main = [index for index, symbol in enumerate(symbols) if symbol != "D"]
    buses = {output: CASCODE_Y + 300 + BUS_PITCH * rank + BAR // 2 for rank, output in enumerate(sorted(set(outputs) - {DIODE}))}
    gates = []
    cascodes = []
    diode_drains = []
    upper_gates = []
    for slot, index in enumerate(main):
        centre = slot // 2 * ISLAND_PITCH
        side = 1 if slot % 2 else -1
        if side < 0:
            draw_diffusion(drawing, box(centre - FINGER_PITCH - STRIP // 2, 0, centre + FINGER_PITCH + STRIP // 2, HEIGHT))
            draw_strap(drawing, centre, 0)
            drawing.draw("via", square(centre, VDD_Y, VIA))
        change = changes.get(index, {})
        x = centre + side * FINGER_PITCH // 2 + change.get("dx", 0)
        if index in second:
            draw_gate(drawing, x, change.get("length", default_length), 0, up=True)
            drawing.draw("via", square(x, HEIGHT + HEAD_CONTACT, VIA))
            upper_gates.append(x)
        else:
            draw_gate(drawing, x, change.get("length", default_length), 0, up=False)
            gates.append(x)

        drain = centre + side * FINGER_PITCH
        draw_strap(drawing, drain, 0)
        if symbols[index] == DIODE:
            # diode: the drain runs down on met1 to the gate bar below the row
            drawing.draw("met1", box(drain - STRAP // 2, -HEAD_CONTACT - BAR // 2, drain + STRAP // 2, HEIGHT - 200))
            diode_drains.append(drain)
            continue
        bus = buses[symbols[index]]
        if change.get("drain_to_vdd"):
            drawing.draw("via", square(drain, VDD_Y, VIA))
        if cascode:
            inward = drain - side * (STRIP // 2 + CASCODE_LENGTH + STRIP)
            draw_diffusion(drawing, box(drain + side * STRIP // 2, CASCODE_Y, inward, CASCODE_Y + HEIGHT))
            draw_strap(drawing, drain, CASCODE_Y)
            drawing.draw("met1", box(drain - STRAP // 2, HEIGHT - 200, drain + STRAP // 2, CASCODE_Y + 200))
            cascodes.append(drain - side * (STRIP + CASCODE_LENGTH) // 2)
            draw_gate(drawing, cascodes[-1], CASCODE_LENGTH, CASCODE_Y, up=True)
            output = drain - side * (STRIP + CASCODE_LENGTH)
            draw_strap(drawing, output, CASCODE_Y)
        else:
            output = drain
            drawing.draw("met1", box(drain - STRAP // 2, HEIGHT - 200, drain + STRAP // 2, bus + BAR // 2))
        if not change.get("open"):
            drawing.draw("via", square(output, bus, VIA))

    # output buses, their labels at the right end
    left = -FINGER_PITCH - STRIP // 2
    right = (len(main) // 2 - 1) * ISLAND_PITCH + FINGER_PITCH + STRIP // 2
    for output, y in buses.items():
        labelled("met2", box(left, y - BAR // 2, right, y + BAR // 2), box(right - 800, y - BAR // 2, right, y + BAR // 2), f"out_{output}")

    # gate bars, the mirror's below and the cascodes' above
    for xs, y, net in ((gates + diode_drains, -HEAD_CONTACT, "gate"), (cascodes, CASCODE_Y + HEIGHT + HEAD_CONTACT, "cascode")):
        if xs:
            start = min(xs) - BAR
            labelled("met1", box(start, y - BAR // 2, max(xs) + BAR, y + BAR // 2), box(start, y - BAR // 2, start + 800, y + BAR // 2), net)

    # the second gate net on met2 above the row, over the drains' met1
    if upper_gates:
        y = HEIGHT + HEAD_CONTACT
        start = min(upper_gates) - BAR
        labelled("met2", box(start, y - BAR // 2, max(upper_gates) + BAR, y + BAR // 2), box(start, y - BAR // 2, start + 800, y + BAR // 2), "gate2")

    # dummies at the ends, with cascode dummies above them
    dummies = []
    reach = LENGTH // 2 + STRIP + ISLAND_GAP
    for index, x, outward in ((0, left - reach, -1), (len(symbols) - 1, right + reach, 1)):
        if symbols[index] != "D":
            continue
        change = changes.get(index, {})
        x += change.get("dx", 0)
        strips = draw_dummy(drawing, x, change.get("length", default_length), 0, up=False)
        dummies.append((strips[outward > 0], VDD_Y, outward))
        if cascode:
            strips = draw_dummy(drawing, x, CASCODE_LENGTH, CASCODE_Y, up=True)
            dummies.append((strips[outward > 0], CASCODE_Y + HEIGHT // 2, outward))

    # n-tap ring on vdd, and the strip between the rows when there is a cascode row, joined to
    # the dummies on li1
    outline = grow(grow(drawing.extent(), MARGIN), TAP)
    sides = ring(outline, TAP)
    between = [box(outline[0], HEIGHT + (ROW_GAP - TAP) // 2, outline[2], HEIGHT + (ROW_GAP + TAP) // 2)] if cascode else []
    drawing.draw("tap", *sides, *between)
    drawing.draw("nsdm", *[grow(side, IMPLANT_ENCLOSURE) for side in sides + between])
    drawing.draw("nwell", grow(outline, WELL_ENCLOSURE))
    for side in sides:
        drawing.draw("licon", *squares(side, 120))
        drawing.draw("mcon", *squares(side, 120))
    for strip in between:
        drawing.draw("licon", *squares(strip, 120))
    drawing.draw("li1", *sides, *between)
    drawing.draw("met1", *sides)
    for strip, y, outward in dummies:
        edge = outline[0] if outward < 0 else outline[2]
        drawing.draw("li1", box(edge, y - STRAP // 2, strip, y + STRAP // 2))
    drawing.draw("met2", box(outline[0], VDD_Y - BAR // 2, outline[2], VDD_Y + BAR // 2))
    drawing.draw("via", square(outline[0] + TAP // 2, VDD_Y, VIA), square(outline[2] - TAP // 2, VDD_Y, VIA))
    if "vdd" in labels:
        middle = (outline[1] + outline[3]) // 2
        drawing.pin("met1", box(outline[0], middle - TAP // 2, outline[0] + TAP, middle + TAP // 2), "vdd")

    drawing.write(path)
