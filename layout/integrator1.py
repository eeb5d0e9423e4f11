# ==============================================================================
# integrator1.py  placement and wiring of the first integrator
# ==============================================================================

import sys
from collections import defaultdict

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "met2pin": (69, 16), "met3pin": (70, 16),
}

SD = 0.29             # source and drain strip between gates
GATE_ZONE = 1.3       # gate contact left of the diffusion
SLOT_GAP = 0.9        # diffusion to the next device's slot
TRACK = 1.0           # trunk pitch in a channel
WIDE = 1.6            # trunk pitch around the amplifier, for less coupling
SPINE = 1.0           # spine pitch left of the rows
HEAD = 2.08           # poly resistor head, contact slot and surround

PORTS = (["INP", "INN", "VGP", "VGN", "OUTP", "OUTN", "VCM", "IBIAS"]
         + [f"{line}{unit}" for line in ("D", "DB", "DP", "DPB") for unit in range(7)]
         + ["VBP", "VBPC", "VBN", "VBNC", "VDD", "VSS"])


AMPLIFIER = {"OUTP", "OUTN", "VGP", "VGN", "IBIAS", "VCM"}

# Nets that take the lowest tracks of their channels, so their stubs stay short
QUIET = ["xota_cms", "xota_ctrl", "xota_etail", "xota_eref", "xota_st1p", "xota_st1n", "xota_tail"]


def nm(value):
    return int(round(value * 1000 / 5)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def column(self, layer, x, y1, y2, size, pitch):
        count = max(1, int((y2 - y1 - size) / pitch) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(layer, x, start + k * pitch, size)

    def via1(self, x, y):
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.square("via1", x, y, 0.15)
        self.box("met2", x - 0.14, y - 0.16, x + 0.14, y + 0.16)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each device is drawn from the left of its slot with its diffusion bottom at y.
# It returns its right edge and its pins as (net, x, y, layer); a pin on met1
# gets a via to the met2 stub, a pin on met3 a via2.

def mos(drawing, x, y, kind, w, l, nf, drain, gate, source, lvt=False):
    left = x + GATE_ZONE
    right = left + nf * l + (nf + 1) * SD
    drawing.box("diff", left, y, right, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box(implant, left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if lvt:
        drawing.box("lvtn", left - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    pins = []

    # gates and their strap
    for k in range(nf):
        gate_left = left + SD + k * (l + SD)
        drawing.box("poly", gate_left, y - 0.13, gate_left + l, y + w + 0.13)
    last = left + nf * (l + SD)
    drawing.box("poly", left - 1.2, y - 0.73, last, y - 0.13)
    gate_x, gate_y = left - 0.9, y - 0.43
    drawing.square("licon", gate_x, gate_y, 0.17)
    drawing.square("npc", gate_x, gate_y, 0.37)
    drawing.square("li", gate_x, gate_y, 0.33)
    drawing.square("mcon", gate_x, gate_y, 0.17)
    pins.append((gate, gate_x, gate_y, "met1"))

    # source and drain strips
    for j in range(nf + 1):
        centre = left + j * (l + SD) + SD / 2
        drawing.column("licon", centre, y + 0.17, y + w - 0.17, 0.17, 0.34)
        drawing.box("li", centre - 0.085, y + 0.07, centre + 0.085, max(y + w - 0.07, y + 0.43))
        drawing.column("mcon", centre, y + 0.17, y + w - 0.17, 0.17, 0.36)
        drawing.box("met1", centre - 0.13, y + 0.02, centre + 0.13, y + w + 0.6)
        pins.append((source if j % 2 == 0 else drain, centre, y + w + 0.4, "met1"))

    # body tap beside the device, so no diffusion is 15 um from a tap
    tap(drawing, kind, right + 0.4, y - 1.3, y + w)
    return right + SLOT_GAP, pins


def tap(drawing, kind, x, y1, y2):
    drawing.box("tap", x, y1, x + 0.3, y2)
    drawing.column("licon", x + 0.15, y1 + 0.2, y2 - 0.12, 0.17, 0.5)
    drawing.box("li", x + 0.065, y1, x + 0.235, y2 - 0.05)
    # implant 0.125 um past the tap on all four sides (the kit's psd.5 and nsd.5), also
    # where the tap stands on a row's tap strip and where it ends free
    drawing.box("psdm" if kind == "n" else "nsdm", x - 0.125, y1 - 0.125, x + 0.425, y2 + 0.125)


def implants(drawing, x1, y1, x2, y2):
    drawing.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    drawing.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    drawing.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def head(drawing, x, base, low):
    """Contact end of a vertical w = 1 poly resistor, below (low) or above the body."""
    for slot in (0.175, 0.635):
        drawing.box("licon", x + slot, base + 0.08 if low else base, x + slot + 0.19,
                    base + HEAD if low else base + 2.0)
    drawing.box("li", x, base if low else base - 0.08, x + 1, base + HEAD + 0.08 if low else base + HEAD)
    for column in (0.32, 0.68):
        drawing.column("mcon", x + column, base + 0.1, base + HEAD - 0.1, 0.17, 0.36)
    drawing.box("met1", x, base + 0.03, x + 1, base + HEAD - 0.03)


def resistor(drawing, x, y, l, top, bottom):
    """A vertical res_high_po of w = 1 with its top pin above and its bottom pin on a stub beside it."""
    length = l + 2 * HEAD
    implants(drawing, x, y, x + 1, y + length)
    drawing.box("poly", x, y, x + 1, y + length)
    drawing.box("polyres", x, y + HEAD, x + 1, y + HEAD + l)
    head(drawing, x, y, True)
    head(drawing, x, y + HEAD + l, False)
    drawing.box("met1", x + 0.5, y + 0.1, x + 2.06, y + 0.6)
    return x + 3.0, [(bottom, x + 1.9, y + 0.35, "met1"), (top, x + 0.5, y + HEAD + l + 1.5, "met1")]


def serpentine(drawing, x, y, segments, l, start, end):
    """One w = 1 resistor folded into vertical bars joined by poly bends; both ends on top."""
    pitch = 2.0
    right = x + (segments - 1) * pitch + 1
    implants(drawing, x, y, right, y + l + HEAD)
    for k in range(segments):
        left = x + k * pitch
        drawing.box("poly", left, y, left + 1, y + l)
        drawing.box("polyres", left, y, left + 1, y + l)
        if k < segments - 1:
            bend = y if k % 2 == 0 else y + l - 1
            drawing.box("poly", left, bend, left + pitch + 1, bend + 1)
            drawing.box("polyres", left, bend, left + pitch + 1, bend + 1)
    for left in (x, right - 1):
        drawing.box("poly", left, y + l, left + 1, y + l + HEAD)
        head(drawing, left, y + l, False)
    top = y + l + 1.5
    return right + 1.0, [(start, x + 0.5, top, "met1"), (end, right - 0.5, top, "met1")]


def capacitor(drawing, x, y, size, top, bottom):
    """cap_mim_m3_1 with its met3 bottom plate and its met4 top plate brought out above it."""
    drawing.box("capm", x, y, x + size, y + size)
    drawing.box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    drawing.box("met3", x - 0.2, y + size, x + 1.6, y + size + 3.0)
    drawing.box("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    count = int((size - 2.0) / 1.0) + 1
    start = x + (size - (count - 1) * 1.0) / 2
    for i in range(count):
        for j in range(count):
            drawing.square("via3", start + i, y + (size - (count - 1)) / 2 + j, 0.2)

    # top plate up to an island of met3
    island = x + size - 2.2
    drawing.box("met4", island, y + size - 1.0, x + size - 0.195, y + size + 3.6)
    drawing.box("met3", island, y + size + 1.6, x + size - 0.2, y + size + 3.6)
    drawing.square("via3", island + 1.0, y + size + 3.1, 0.2)
    drawing.square("via2", island + 1.0, y + size + 2.1, 0.2)
    drawing.box("met2", island + 0.86, y + size + 1.975, island + 1.14, y + size + 2.225)
    drawing.square("via2", x + 0.7, y + size + 2.3, 0.2)
    drawing.box("met2", x + 0.56, y + size + 2.175, x + 0.84, y + size + 2.425)
    pins = [(bottom, x + 0.7, y + size + 2.3, "met3"), (top, island + 1.0, y + size + 2.1, "met3")]
    return x + size + 3.0, pins


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, name, kind, items, tap=None, pitch=TRACK):
        self.name, self.kind, self.items, self.tap, self.pitch = name, kind, items, tap, pitch


def unit(index, part):
    return f"u{index}_{part}"


def dac_rows():
    # sources: dummy, first halves of units 0 to 6, second halves of 6 to 0, dummy
    source = [("mos", "p", 31, 16, 1, "VDD", "VDD", "VDD", False)]
    for index in range(7):
        source.append(("mos", "p", 31, 16, 1, unit(index, "ps1"), "VBP", "VDD", False))
    for index in reversed(range(7)):
        source.append(("mos", "p", 31, 16, 1, unit(index, "ps2"), "VBP", unit(index, "ps1"), False))
    source.append(("mos", "p", 31, 16, 1, "VDD", "VDD", "VDD", False))

    # cascodes and switches, unit by unit
    switches = []
    for index in range(7):
        switches.append(("mos", "p", 10, 0.5, 1, unit(index, "pc"), "VBPC", unit(index, "ps2"), True))
        switches.append(("mos", "p", 1, 0.35, 1, "VGN", f"DPB{index}", unit(index, "pc"), True))
        switches.append(("mos", "p", 1, 0.35, 1, "VGP", f"DP{index}", unit(index, "pc"), True))

    # sinks in two rows, each unit's four quarters about the array's centre
    upper = [("mos", "n", 15, 16.5, 1, "VSS", "VSS", "VSS", False)]
    for index in range(7):
        upper.append(("mos", "n", 15, 16.5, 1, unit(index, "ns4"), "VBN", unit(index, "ns3"), False))
    for index in reversed(range(7)):
        upper.append(("mos", "n", 15, 16.5, 1, unit(index, "ns3"), "VBN", unit(index, "ns2"), False))
    upper.append(("mos", "n", 15, 16.5, 1, "VSS", "VSS", "VSS", False))

    lower = [("mos", "n", 15, 16.5, 1, "VSS", "VSS", "VSS", False)]
    for index in reversed(range(7)):
        lower.append(("mos", "n", 15, 16.5, 1, unit(index, "ns2"), "VBN", unit(index, "ns1"), False))
    for index in range(7):
        lower.append(("mos", "n", 15, 16.5, 1, unit(index, "ns1"), "VBN", "VSS", False))
    lower.append(("mos", "n", 15, 16.5, 1, "VSS", "VSS", "VSS", False))

    # sink cascodes and switches, unit by unit
    steering = []
    for index in range(7):
        steering.append(("mos", "n", 5, 1, 1, unit(index, "nc"), "VBNC", unit(index, "ns4"), True))
        steering.append(("mos", "n", 0.5, 0.15, 1, "VGP", f"D{index}", unit(index, "nc"), True))
        steering.append(("mos", "n", 0.5, 0.15, 1, "VGN", f"DB{index}", unit(index, "nc"), True))
    return source, switches, upper, lower, steering


def ota_rows():
    mirrors = [
        ("mos", "n", 10, 1, 8, "OUTP", "IBIAS", "VSS", False),
        ("mos", "n", 7, 1, 4, "xota_tail", "IBIAS", "VSS", False),
        ("mos", "n", 4, 1, 1, "IBIAS", "IBIAS", "VSS", False),
        ("mos", "n", 4, 1, 1, "xota_pb", "IBIAS", "VSS", False),
        ("mos", "n", 10, 1, 8, "OUTN", "IBIAS", "VSS", False),
    ]

    # input pair in two common-centroid quads
    pair = [("mos", "n", 6, 1, 1, "VSS", "VSS", "VSS", True)]
    for side in "PNNPPNNP":
        pair.append(("mos", "n", 6, 1, 1, f"xota_st1{side.lower()}", "VGP" if side == "P" else "VGN", "xota_tail", True))
    pair.append(("mos", "n", 6, 1, 1, "VSS", "VSS", "VSS", True))

    loads = [("mos", "p", 10, 1, 8, "OUTP", "xota_st1p", "VDD", True),
             ("mos", "p", 10, 3, 2, "xota_pb", "xota_pb", "VDD", True),
             ("mos", "p", 12.5, 3, 1, "VDD", "VDD", "VDD", True)]
    for side in "PNNPPNNP":
        loads.append(("mos", "p", 12.5, 3, 1, f"xota_st1{side.lower()}", "xota_pb", "VDD", True))
    loads += [("mos", "p", 12.5, 3, 1, "VDD", "VDD", "VDD", True),
              ("mos", "p", 10, 1, 8, "OUTN", "xota_st1n", "VDD", True),
              ("mos", "p", 3.3, 1, 1, "xota_st1p", "xota_ctrl", "VDD", True),
              ("mos", "p", 3.3, 1, 1, "xota_st1n", "xota_ctrl", "VDD", True),
              ("mos", "p", 3.3, 1, 1, "xota_ctrl", "xota_ctrl", "VDD", True),
              ("mos", "p", 3.3, 1, 1, "xota_eref", "xota_eref", "VDD", True)]
    return mirrors, pair, loads


def passive_row():
    # The error pair and its tail sit among the common-mode sense parts, so the
    # sense node stays in one channel. Every femtofarad there costs CMFB margin.
    return [("res", 30, "RP", "INP"), ("res", 30, "RN", "INN"),
            ("res", 30, "VGN", "RN"), ("res", 30, "VGP", "RP"),
            ("res", 5, "xota_zp", "xota_st1p"), ("res", 5, "xota_zn", "xota_st1n"),
            ("serp", 16, 30, "OUTP", "xota_cms"),
            ("cap", 5, "OUTP", "xota_cms"), ("cap", 5, "OUTN", "xota_cms"),
            ("mos", "n", 4, 0.5, 1, "xota_ctrl", "xota_cms", "xota_etail", True),
            ("mos", "n", 4, 0.5, 1, "xota_eref", "VCM", "xota_etail", True),
            ("mos", "n", 4, 1, 2, "xota_etail", "IBIAS", "VSS", False),
            ("gap", 1.5), ("serp", 16, 30, "xota_cms", "OUTN")]


def capacitor_row():
    # the two C1 halves side by side, each with a Miller capacitor on its far side
    return [("cap", 16, "OUTP", "xota_zp"), ("cap", 45.15, "VGP", "OUTN"),
            ("cap", 45.15, "VGN", "OUTP"), ("cap", 16, "OUTN", "xota_zn")]


def draw_item(drawing, x, y, item):
    if item[0] == "mos":
        _, kind, w, l, nf, drain, gate, source, lvt = item
        return mos(drawing, x, y, kind, w, l, nf, drain, gate, source, lvt)
    if item[0] == "res":
        return resistor(drawing, x, y, item[1], item[2], item[3])
    if item[0] == "serp":
        return serpentine(drawing, x, y, item[1], item[2], item[3], item[4])
    if item[0] == "gap":
        return x + item[1], []
    return capacitor(drawing, x, y, item[1], item[2], item[3])


def item_top(item, y):
    if item[0] == "mos":
        return y + item[2] + 0.6
    if item[0] == "res":
        return y + item[1] + 2 * HEAD
    if item[0] == "serp":
        return y + item[2] + HEAD
    if item[0] == "gap":
        return y
    return y + item[1] + 3.6


def free_x(channels, jumpers, net, low, high, limit):
    """A column for a jumper from channel low to channel high that clears every stub it passes."""
    blocked = [pin[1] for index in range(low, high + 1) for pin in channels[index][1]]
    blocked += [jumper[1] for jumper in jumpers if jumper[4] <= high and jumper[5] >= low]
    own = [pin[1] for index in (low, high) for pin in channels[index][1] if pin[0] == net]
    centre = sum(own) / len(own)
    for step in range(2400):
        x = centre + (step // 2) * 0.05 * (1 if step % 2 else -1)
        if 0.5 < x < limit and all(abs(x - other) >= 0.8 for other in blocked):
            return round(x / 0.005) * 0.005
    return None


def build(name="integrator1"):
    drawing = Drawing(name)
    source, switches, upper, lower, steering = dac_rows()
    mirrors, pair, loads = ota_rows()
    rows = [Row("sink_lower", "n", lower, "VSS"), Row("sink_upper", "n", upper, "VSS"),
            Row("steering", "n", steering, "VSS"), Row("mirrors", "n", mirrors, "VSS", WIDE),
            Row("pair", "n", pair, "VSS", WIDE), Row("passive", "r", passive_row(), None, WIDE),
            Row("loads", "p", loads, "VDD", WIDE), Row("capacitors", "c", capacitor_row(), None, WIDE),
            Row("switches", "p", switches, "VDD"), Row("source", "p", source, "VDD")]

    x0 = 0.0
    y = 0.0
    channels = []
    rails = []
    extents = []
    wells = []
    for row in rows:
        base = y + (2.2 if row.tap else 1.5)
        x = x0
        pins = []
        ceiling = base
        for item in row.items:
            x, found = draw_item(drawing, x, base, item)
            pins += found
            ceiling = max(ceiling, item_top(item, base), *(pin[2] + 0.3 for pin in found))
        width = x
        if row.tap:
            tap_bottom, tap_top = base - 1.9, base - 1.3
            drawing.box("tap", x0 - 0.5, tap_bottom, width, tap_top)
            implant = "psdm" if row.kind == "n" else "nsdm"
            drawing.box(implant, x0 - 0.625, tap_bottom - 0.125, width + 0.125, tap_top + 0.125)
            tap(drawing, row.kind, x0 - 0.5, tap_top, max(item_top(item, base) for item in row.items) - 0.6)
            count = int((width - x0 - 0.8) / 0.5)
            for k in range(count):
                drawing.square("licon", x0 + 0.6 + k * 0.5, (tap_bottom + tap_top) / 2, 0.17)
            drawing.box("li", x0 + 0.3, tap_bottom, width, tap_top)
            for k in range(int((width - x0 - 0.8) / 0.4)):
                drawing.square("mcon", x0 + 0.6 + k * 0.4, (tap_bottom + tap_top) / 2, 0.17)
            rails.append((row.tap, tap_bottom - 0.05, tap_top + 0.05, width))
        extents.append(width)

        # one trunk a net in the channel above the row, every pin on a stub up to it
        nets = sorted({pin[0] for pin in pins},
                      key=lambda net: (QUIET.index(net) if net in QUIET else len(QUIET),
                                       min(pin[1] for pin in pins if pin[0] == net)))
        floor = ceiling + (2.0 if row.kind == "c" else 1.0)
        tracks = {net: floor + k * row.pitch for k, net in enumerate(nets)}
        channels.append((row.name, pins, tracks))
        y = floor + len(nets) * row.pitch + 0.6
        if row.kind == "p":
            wells.append((base - 2.6, y, width))

    # amplifier nets hop between channels on short jumpers, the rest on spines
    seen = defaultdict(set)
    for index, (_, pins, tracks) in enumerate(channels):
        for net in tracks:
            seen[net].add(index)
    jumpers = []
    for net in sorted(seen):
        if len(seen[net]) < 2 or not (net.startswith("xota") or net in AMPLIFIER):
            continue
        used = sorted(seen[net])
        plan = []
        for low, high in zip(used, used[1:]):
            x = free_x(channels, jumpers + plan, net, low, high, max(extents))
            if x is None:
                break
            plan.append((net, x, channels[low][2][net], channels[high][2][net], low, high))
        else:
            jumpers += plan
    jumped = {jumper[0] for jumper in jumpers}
    spined = sorted((net for net in seen if (len(seen[net]) > 1 and net not in jumped) or net in ("VDD", "VSS")),
                    key=lambda net: (net not in AMPLIFIER, net in ("VDD", "VSS"), net))
    spine_x = {net: x0 - 2.0 - k * SPINE for k, net in enumerate(spined)}
    spans = defaultdict(list)

    # jumpers, stubs, trunks, rails and spines
    for net, x, low, high, *_ in jumpers:
        drawing.box("met2", x - 0.14, low - 0.185, x + 0.14, high + 0.185)
        drawing.square("via2", x, low, 0.2)
        drawing.square("via2", x, high, 0.2)

    for index, (row_name, pins, tracks) in enumerate(channels):
        for net, x, y_pin, layer in pins:
            track = tracks[net]
            if layer == "met1":
                drawing.via1(x, y_pin)
            drawing.box("met2", x - 0.14, y_pin - (0.16 if layer == "met1" else 0.185), x + 0.14, track + 0.185)
            drawing.square("via2", x, track, 0.2)
        for net, track in tracks.items():
            xs = [pin[1] for pin in pins if pin[0] == net]
            xs += [jumper[1] for jumper in jumpers if jumper[0] == net and index in jumper[4:]]
            if net in spine_x:
                xs.append(spine_x[net])
                drawing.square("via2", spine_x[net], track, 0.2)
                spans[net].append(track)
            drawing.box("met3", min(xs) - 0.3, track - 0.2, max(xs) + 0.3, track + 0.2)

    for net, low, high, width in rails:
        drawing.box("met1", spine_x[net] - 0.3, low, width, high)
        centre = (low + high) / 2
        drawing.square("via1", spine_x[net], centre, 0.15)
        spans[net].append(centre)

    for net, points in spans.items():
        x = spine_x[net]
        drawing.box("met2", x - 0.2, min(points) - 0.3, x + 0.2, max(points) + 0.3)

    merged = db.Region()
    for low, high, width in wells:
        merged.insert(db.Box(nm(x0 - 1.0), nm(low), nm(width + 1.0), nm(high)))
    drawing.cell.shapes(drawing.index["nwell"]).insert(merged.merged())

    # port labels
    for port in PORTS:
        if port in spine_x:
            x = spine_x[port]
            points = spans[port]
            drawing.box("met2pin", x - 0.2, min(points) - 0.3, x + 0.2, max(points) + 0.3)
            drawing.label("met2pin", port, x, (min(points) + max(points)) / 2)
        else:
            for _, pins, tracks in channels:
                if port in tracks:
                    xs = [pin[1] for pin in pins if pin[0] == port]
                    track = tracks[port]
                    drawing.box("met3pin", min(xs) - 0.3, track - 0.2, max(xs) + 0.3, track + 0.2)
                    drawing.label("met3pin", port, (min(xs) + max(xs)) / 2, track)
                    break
            else:
                raise SystemExit(f"port {port} is not drawn")
    return drawing


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"
    drawing = build()
    drawing.layout.write(target)
    box = drawing.cell.dbbox()
    print(f"{target}: {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm2")
