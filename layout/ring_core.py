#!/usr/bin/env python3
"""Layout of the bootstrap ring core on SKY130, written as GDS with gdstk."""

import argparse
import math
from pathlib import Path

import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "polyres": (66, 13), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met4pin": (71, 16),
}

GRID = 0.005

# Ports in the schematic's order
PORTS = ["vdd", "vss", "vring", "start", "ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, layer="met4pin"):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def contact_centres(start, stop, size, space, margin):
    """Centres of a row of cuts of the given size between start and stop, each at least margin inside."""
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room - size) / (size + space) + 1e-9)) + 1)
    pitch = size + space
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [round(first + i * pitch, 3) for i in range(count)]


# Device rows: S strap below the diffusion, D strap above it, gate strap on top.
# Every strap is a 0.3 um met1 bar that runs right to the column's spines.
STRAP = 0.3
END_SD = 0.29
MID_SD = 0.28


class Mos:
    """A multi-finger transistor with vertical gates, drawn with its lower left diffusion corner at (x, y)."""

    def __init__(self, drawing, x, y, polarity, finger, length, fingers, flavour="svt"):
        self.drawing = drawing
        self.x, self.y = x, y
        self.polarity, self.finger, self.length, self.fingers = polarity, finger, length, fingers
        self.width = 2 * END_SD + fingers * length + (fingers - 1) * MID_SD
        self.source_y = y - 0.6
        self.drain_y = y + finger + 0.3
        self.gate_y = y + finger + 0.8
        self.top = self.gate_y + STRAP
        self.bottom = self.source_y
        self.draw(flavour)

    def draw(self, flavour):
        d = self.drawing
        x, y, w = self.x, self.y, self.finger
        right = x + self.width
        d.box("diff", x, y, right, y + w)
        implant = "nsdm" if self.polarity == "n" else "psdm"
        d.box(implant, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
        if flavour == "lvt":
            d.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
        elif flavour == "hvt":
            d.box("hvtp", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

        # gates and their strap
        gates = [x + END_SD + i * (self.length + MID_SD) for i in range(self.fingers)]
        for gate in gates:
            d.box("poly", gate, y - 0.13, gate + self.length, self.gate_y + STRAP)
        strap_left = min(gates[0], x + END_SD + self.length / 2 - 0.165)
        strap_right = max(gates[-1] + self.length, strap_left + 0.33)
        d.box("poly", strap_left, self.gate_y - 0.015, strap_right, self.gate_y + STRAP + 0.015)
        cuts = contact_centres(strap_left, strap_right, 0.17, 0.17, 0.08)
        for cut in cuts:
            d.square("licon", cut, self.gate_y + STRAP / 2, 0.17)
        d.box("npc", strap_left - 0.1, self.gate_y - 0.1, strap_right + 0.1, self.gate_y + STRAP + 0.1)
        d.box("li", strap_left, self.gate_y + 0.065, strap_right, self.gate_y + STRAP - 0.065)
        for cut in contact_centres(strap_left, strap_right, 0.17, 0.19, 0.0):
            d.square("mcon", cut, self.gate_y + STRAP / 2, 0.17)

        # source and drain columns, alternating, source first
        columns = [x + END_SD - 0.055 - 0.085]
        columns += [gate + self.length + MID_SD / 2 for gate in gates[:-1]]
        columns.append(gates[-1] + self.length + 0.055 + 0.085)
        rows = contact_centres(y, y + w, 0.17, 0.17, 0.06)
        for index, column in enumerate(columns):
            for row in rows:
                d.square("licon", column, row, 0.17)
            for row in contact_centres(rows[0] - 0.085, rows[-1] + 0.085, 0.17, 0.19, 0.0):
                d.square("mcon", column, row, 0.17)
            low, high = rows[0] - 0.085 - 0.08, rows[-1] + 0.085 + 0.08
            if high - low < 0.35:
                low, high = (low + high) / 2 - 0.175, (low + high) / 2 + 0.175
            d.box("li", column - 0.085, low, column + 0.085, high)
            if index % 2 == 0:
                d.box("met1", column - 0.115, self.source_y, column + 0.115, rows[-1] + 0.145)
            else:
                d.box("met1", column - 0.115, rows[0] - 0.145, column + 0.115, self.drain_y + STRAP)
        self.columns = columns
        self.strap_left = min(columns[0], strap_left) - 0.115

    def straps(self, column, source, gate, drain):
        """Run the three met1 straps right to their nets' spines in the column."""
        left = self.columns[0] - 0.115
        column.connect(source, left, self.source_y + STRAP / 2)
        column.connect(drain, left, self.drain_y + STRAP / 2)
        column.connect(gate, self.strap_left, self.gate_y + STRAP / 2)


def tap_row(drawing, x0, x1, y, polarity):
    """A well or substrate tap bar of 0.4 um with its met1 strap above; returns the strap's centre."""
    d = drawing
    d.box("tap", x0, y, x1, y + 0.4)
    implant = "nsdm" if polarity == "n" else "psdm"
    d.box(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.525)
    for cut in contact_centres(x0, x1, 0.17, 0.17, 0.13):
        d.square("licon", cut, y + 0.2, 0.17)
    for cut in contact_centres(x0, x1, 0.17, 0.19, 0.13):
        d.square("mcon", cut, y + 0.2, 0.17)
    d.box("li", x0, y + 0.115, x1, y + 0.285)
    d.box("met1", x0, y + 0.05, x1, y + 0.35)
    return y + 0.2


def via_stack(drawing, x, y, top="met3"):
    """met1 to met3 (or met4) at one point."""
    d = drawing
    d.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if top == "met4":
        d.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(drawing, x, y):
    drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mim(drawing, x, y, side):
    """A square MIM capacitor of the given side with its lower left capm corner at (x, y).

    The met4 top plate is returned as a box so the caller can run a tab from it.
    """
    d = drawing
    d.box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    d.box("capm", x, y, x + side, y + side)
    cuts = contact_centres(x, x + side, 0.2, 0.2, 0.3)
    rows = contact_centres(y, y + side, 0.2, 0.2, 0.3)
    for cx in cuts:
        for cy in rows:
            via3(d, cx, cy)
    d.box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    return (x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)


def resistor(drawing, x, y, length):
    """A 0.35 um res_high_po standing up, body centred on x, lower end of the poly at y.

    Returns the centres of the two met1 heads, bottom first.
    """
    d = drawing
    head = 2.08
    top = y + 2 * head + length
    d.box("poly", x - 0.175, y, x + 0.175, top)
    d.box("rpm", x - 0.635, y - 0.2, x + 0.635, top + 0.2)
    d.box("psdm", x - 0.95, y - 0.775, x + 0.95, top + 0.775)
    d.box("npc", x - 0.27, y - 0.095, x + 0.27, top + 0.095)
    d.box("polyres", x - 0.175, y + head, x + 0.175, top - head)
    centres = []
    for base in (y + 0.08, top - head):
        d.box("licon", x - 0.095, base, x + 0.095, base + 2.0)
        d.box("li", x - 0.175, base - 0.08, x + 0.175, base + 2.08)
        for index in range(6):
            d.square("mcon", x, base + 0.095 + index * 0.36, 0.17)
        d.box("met1", x - 0.125, base - 0.055, x + 0.125, base + 2.05)
        centres.append(base + 1.0)
    return centres


SPINE_PITCH = 0.7


class Column:
    """One column of devices with a met3 spine for each of its nets on the right."""

    def __init__(self, drawing, x, spines, nets):
        self.drawing = drawing
        self.x = x
        self.nets = nets
        self.spine = {local: x + offset for local, offset in spines.items()}
        self.points = {local: [] for local in spines}
        self.right = max(self.spine.values()) + 0.2

    def connect(self, local, left, y):
        spine = self.spine[local]
        self.drawing.box("met1", left, y - STRAP / 2, spine + 0.2, y + STRAP / 2)
        via_stack(self.drawing, spine, y)
        self.points[local].append(y)

    def plate(self, local, left, bottom, top):
        """Widen a MIM bottom plate over its own spine, which ends inside it."""
        spine = self.spine[local]
        self.drawing.box("met3", left, bottom, spine + 0.2, top)
        self.points[local].append(bottom + 0.2)

    def tab(self, local, right, y):
        """Join a MIM top plate to its spine with a met4 tab and a via3 at height y."""
        spine = self.spine[local]
        self.drawing.box("met4", right, y - 0.25, spine + 0.25, y + 0.25)
        via3(self.drawing, spine, y)
        self.points[local].append(y)

    def finish(self, buses):
        d = self.drawing
        for local, ys in self.points.items():
            if not ys:
                continue
            spine = self.spine[local]
            name = self.nets[local]
            if name in buses:
                low, high = buses[name]
                count = max(1, int((high - low - 0.2) / 0.4))
                cuts = contact_centres(low, high, 0.2, 0.2, 0.065)[:count]
                for cut in cuts:
                    via3(d, spine, cut)
                ys = ys + [cuts[0], cuts[-1]]
            d.box("met3", spine - 0.2, min(ys) - 0.2, spine + 0.2, max(ys) + 0.2)


# Spines of a column, as offsets from its left edge. Ring nodes alternate with quiet nets 1 um
# apart, so no two ring spines run side by side. A MIM's bottom plate is widened over its own
# spine, and the next spine keeps 1.2 um from that plate (capm.2b_a).
HALF_SPINES = {name: 6.1 + index * 1.0 for index, name in enumerate(
    ["in", "gp", "inb", "gn", "out", "start_slow", "other", "startb", "vss"])}
HALF_SPINES.update({"vdd": 14.8, "vring": 15.5, "xp": 17.0, "vcp": 18.6, "xn": 19.3, "vcn": 20.9})
HALF_PITCH = 22.6
START_SPINES = {"start": 8.7, "startb": 9.4, "vdd": 10.1, "vss": 11.8, "start_slow": 13.4}
START_PITCH = 15.2
DEVICE_WIDTH = 5.46
BOOST_N, BOOST_P = 12.4, 12.8


def place(column, x, cursor, polarity, finger, length, fingers, flavour, source, gate, drain):
    """A transistor whose source strap starts at cursor; returns the next free height and the device."""
    device = Mos(column.drawing, x, cursor + 0.6, polarity, finger, length, fingers, flavour)
    device.straps(column, source, gate, drain)
    return device.top + 0.3, device


def half_stage(d, x, nets):
    """Bootstrap inverter and its keeper in one column; returns the column, its rows and its wells."""
    column = Column(d, x, HALF_SPINES, nets)
    rows = {}

    # The low pump's capacitor sits at the bottom, under its recharge switch, so the low rail's spine
    # spans the bottom half of the column only; it was 59 fF when the capacitor sat on top.
    plate = mim(d, x, 1.0, BOOST_N)
    column.plate("xn", x - 0.2, 0.8, 1.2 + BOOST_N)
    column.tab("vcn", plate[2], 1.0 + BOOST_N / 2)
    floor = 1.2 + BOOST_N + 1.5
    rows["dnwell_bottom"] = floor

    # isolated p-well of the recharge switch, tied to the low rail
    rows["hole_bottom"] = floor + 1.03
    tap = tap_row(d, x, x + 5.0, floor + 1.33, "p")
    column.connect("vcn", x, tap)
    cursor = floor + 2.08
    for fingers in (11, 11):
        cursor, device = place(column, x, cursor, "n", 0.42, 0.15, fingers, "svt", "vss", "inb", "vcn")
    rows["hole_top"] = cursor
    rows["dnwell_top"] = cursor + 1.03

    # well at vdd
    top = rows["dnwell_top"]
    tap = tap_row(d, x, x + 5.0, top + 0.55, "n")
    column.connect("vdd", x, tap)
    cursor = top + 1.3
    cursor, device = place(column, x, cursor, "p", 0.42, 0.15, 1, "svt", "vdd", "startb", "gn")
    cursor, device = place(column, x, cursor, "p", 3.7, 0.15, 5, "svt", "vring", "in", "xp")
    rows["vdd_well_top"] = device.y + device.finger + 0.4

    # substrate
    tap = tap_row(d, x, x + 5.0, cursor, "p")
    column.connect("vss", x, tap)
    rows["substrate"] = cursor
    cursor += 0.75
    for fingers in (12, 12, 12, 11):
        cursor, device = place(column, x, cursor, "n", 0.42, 0.15, fingers, "svt", "vss", "in", "xn")
    cursor, device = place(column, x, cursor, "n", 1.2, 0.15, 4, "svt", "vss", "in", "xp")
    column.connect("vss", x, tap_row(d, x, x + 5.0, cursor, "p"))
    cursor += 0.75
    cursor, device = place(column, x, cursor, "n", 1.6, 0.15, 4, "lvt", "vcn", "in", "out")
    cursor, device = place(column, x, cursor, "n", 1.55, 0.15, 4, "lvt", "vcn", "other", "out")
    cursor, device = place(column, x, cursor, "n", 1.0, 0.15, 2, "lvt", "vss", "gn", "vcn")
    cursor, device = place(column, x, cursor, "n", 0.42, 0.15, 1, "svt", "vss", "start_slow", "gp")
    cursor, device = place(column, x, cursor, "n", 0.42, 0.15, 1, "svt", "vcn", "startb", "gn")
    column.connect("vss", x, tap_row(d, x, x + 5.0, cursor, "p"))
    cursor += 0.75

    # well at vring
    rows["vring_well_bottom"] = cursor + 0.05
    tap = tap_row(d, x, x + 5.0, cursor + 0.45, "n")
    column.connect("vring", x, tap)
    cursor += 1.2
    cursor, device = place(column, x, cursor, "p", 3.34, 0.15, 5, "svt", "vring", "in", "xn")
    rows["vring_well_top"] = device.y + device.finger + 0.4

    # well at the high rail
    bottom = rows["vring_well_top"] + 1.3
    tap = tap_row(d, x, x + 5.0, bottom + 0.4, "n")
    column.connect("vcp", x, tap)
    cursor = bottom + 1.15
    cursor, device = place(column, x, cursor, "p", 2.225, 0.35, 4, "lvt", "vcp", "in", "out")
    cursor, device = place(column, x, cursor, "p", 3.04, 0.15, 5, "hvt", "vring", "inb", "vcp")
    cursor, device = place(column, x, cursor, "p", 1.75, 0.35, 2, "lvt", "vcp", "other", "out")
    cursor, device = place(column, x, cursor, "p", 2.0, 0.35, 2, "lvt", "vring", "gp", "vcp")
    cursor, device = place(column, x, cursor, "p", 0.42, 0.15, 1, "svt", "vcp", "start_slow", "gp")
    column.connect("vcp", x, tap_row(d, x, x + 5.0, cursor, "n"))
    cursor += 0.75
    d.box("nwell", x - 0.5, bottom, x + DEVICE_WIDTH + 0.5, cursor + 0.2)
    rows["devices_top"] = cursor

    # the high pump's capacitor on top, over the well of its high rail
    base = cursor + 1.8
    plate = mim(d, x, base, BOOST_P)
    column.plate("xp", x - 0.2, base - 0.2, base + BOOST_P + 0.2)
    column.tab("vcp", plate[2], base + BOOST_P / 2)
    rows["top"] = base + BOOST_P + 0.2
    return column, rows


def start_column(d, x, rows):
    """Start release: the RC low-pass and the inverter for the keepers."""
    nets = {name: name for name in START_SPINES}
    column = Column(d, x, START_SPINES, nets)
    column.connect("vdd", x, tap_row(d, x, x + 1.5, rows["dnwell_top"] + 0.55, "n"))
    column.connect("vss", x, tap_row(d, x, x + 1.5, rows["substrate"], "p"))
    place(column, x, rows["dnwell_top"] + 1.3, "p", 0.84, 0.15, 1, "svt", "vdd", "start_slow", "startb")
    cursor, device = place(column, x, rows["substrate"] + 0.75, "n", 0.42, 0.15, 1, "svt", "vss", "start_slow", "startb")
    ends = resistor(d, x + 0.95, cursor + 1.5, 15.0)
    column.connect("start", x + 0.95 - 0.125, ends[0])
    column.connect("start_slow", x + 0.95 - 0.125, ends[1])
    base = rows["devices_top"] + 1.8
    plate = mim(d, x, base, 10.0)
    column.plate("vss", x - 0.2, base - 0.2, base + 10.2)
    column.tab("start_slow", plate[2], base + 5.0)
    return column


def stage_nets(k, half):
    """Nets of half a (or b) of stage k, with ph(k) out of a and ph(k+4) out of b."""
    def ph(n):
        return f"ph{n % 8}"

    local = {"vcp": f"vcp_{half}{k}", "vcn": f"vcn_{half}{k}", "xn": f"xn_{half}{k}", "xp": f"xp_{half}{k}",
             "gp": f"gp_{half}{k}", "gn": f"gn_{half}{k}"}
    rails = {name: name for name in ("vdd", "vss", "vring", "start_slow", "startb")}
    if half == "a":
        ring = {"in": ph(k + 3), "inb": ph(k + 7), "out": ph(k), "other": ph(k + 4)}
    else:
        ring = {"in": ph(k + 7), "inb": ph(k + 3), "out": ph(k + 4), "other": ph(k)}
    return {**local, **rails, **ring}


def bus_plan(bottom, names):
    """Met4 buses stacked upward from bottom; rails wide, vring widest.

    Ring nodes keep 2.5 um between them, because at 0.6 um the two outputs of a stage
    coupled by about 30 fF along the full length.
    """
    widths = {"vss": 1.5, "vdd": 1.5, "vring": 3.0}
    buses, y = {}, bottom
    for name in names:
        width = widths.get(name, 0.4)
        buses[name] = (y, y + width)
        y += width + (2.5 if name.startswith("ph") else 0.6)
    return buses


def build(halves):
    """The ring core, or the first few half stages of it for a partial check."""
    d = Drawing("ring_core")
    columns = []
    rows = None
    order = [(k, half) for k in range(4) for half in "ab"][:halves]
    for index, (k, half) in enumerate(order):
        column, rows = half_stage(d, index * HALF_PITCH, stage_nets(k, half))
        columns.append(column)
    last = (len(order) - 1) * HALF_PITCH
    left = -START_PITCH - 0.5 if halves == 8 else -0.5

    # deep n-well under the recharge switches, its ring and the split between columns at vdd
    low, high = -0.45 - 1.03, last + DEVICE_WIDTH + 0.45 + 1.03
    top = rows["dnwell_top"]
    floor = rows["dnwell_bottom"]
    d.box("dnwell", low, floor, high, top)
    d.box("nwell", low - 0.4, floor - 0.4, high + 0.4, rows["hole_bottom"])
    d.box("nwell", low - 0.4, rows["hole_top"], high + 0.4, top + 0.4)
    edges = [low - 0.4] + [column.x + offset for column in columns for offset in (-0.45, DEVICE_WIDTH + 0.45)] + [high + 0.4]
    for start, stop in zip(edges[0::2], edges[1::2]):
        d.box("nwell", start, rows["hole_bottom"], stop, rows["hole_top"])

    # shared wells
    right = columns[-1].right + 0.5
    d.box("nwell", min(left, low - 0.4), top - 1.03, right, rows["vdd_well_top"])
    d.box("nwell", -0.5, rows["vring_well_bottom"], right, rows["vring_well_top"])

    if halves == 8:
        columns.append(start_column(d, -START_PITCH, rows))
        names = ["vss", "ph0", "ph1", "ph2", "ph3", "vdd", "ph4", "ph5", "ph6", "ph7", "vring", "start_slow", "startb", "start"]
        ports = PORTS
    else:
        names = ["vss", "in", "inb", "out", "other", "start_slow", "startb", "vdd", "vring"]
        names = [columns[0].nets.get(n, n) for n in names]
        ports = names
    buses = bus_plan(rows["substrate"] + 1.0, names)
    for column in columns:
        column.finish(buses)
    bus_left = -START_PITCH - 0.5 if halves == 8 else -1.0
    for name, (y0, y1) in buses.items():
        stop = -START_PITCH + START_SPINES["start"] + 0.5 if name == "start" else right
        d.box("met4", bus_left, y0, stop, y1)
    for name in ports:
        y0, y1 = buses[name]
        d.box("met4pin", bus_left, y0, bus_left + 1.0, y1)
        d.label(name, bus_left + 0.5, (y0 + y1) / 2)
    return d.cell, ports


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--halves", type=int, default=8, help="half stages to draw (8 for the whole core)")
    args = parser.parse_args()
    cell, ports = build(args.halves)
    if args.halves != 8:
        cell.name = f"ring_part{args.halves}"
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    print(" ".join(ports))


if __name__ == "__main__":
    main()
