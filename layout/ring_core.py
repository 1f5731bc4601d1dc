#!/usr/bin/env python3
"""Layout of the bootstrap ring core on SKY130, written as GDS with gdstk."""

import argparse
import math
from datetime import datetime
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

# Transistors as drawn: polarity, threshold flavour, fingers, finger width and length (um). The total
# width of each is the schematic's; a resize is an edit of this table and of the schematic.
DEVICES = {
    "mp1": ("p", "lvt", 5, 1.78, 0.35),
    "mn1": ("n", "lvt", 4, 1.6, 0.15),
    "mp4": ("p", "svt", 10, 1.67, 0.15),
    "mn2": ("n", "svt", 47, 0.42, 0.15),
    "mn3": ("n", "svt", 22, 0.42, 0.15),
    "mn4": ("n", "svt", 4, 1.2, 0.15),
    "mp2": ("p", "svt", 10, 1.85, 0.15),
    "mp3": ("p", "hvt", 8, 1.9, 0.15),
    "mp5": ("p", "lvt", 2, 1.75, 0.35),
    "mn5": ("n", "lvt", 4, 1.55, 0.15),
    "mp6": ("p", "lvt", 2, 2.0, 0.35),
    "mn6": ("n", "lvt", 2, 1.0, 0.15),
    "mp7": ("p", "svt", 1, 0.42, 0.15),
    "mn7": ("n", "svt", 1, 0.42, 0.15),
    "mp8": ("p", "svt", 1, 0.42, 0.15),
    "mn8": ("n", "svt", 1, 0.42, 0.15),
    "startn": ("n", "svt", 1, 0.42, 0.15),
    "startp": ("p", "svt", 1, 0.84, 0.15),
}

# MIM capacitors, width across the block and length up it (um), as w and l in the schematic
CAPACITORS = {"cbn": (12.4, 24.8), "cbp": (12.8, 25.6), "cstart": (10.0, 10.0)}
START_RESISTOR = 15.0

# Source, gate and drain of each device of a half stage, by the half stage's own net names
TERMINALS = {
    "mp1": ("vcp", "in", "out"), "mn1": ("vcn", "in", "out"),
    "mp4": ("vring", "in", "xn"), "mn2": ("vss", "in", "xn"), "mn3": ("vss", "inb", "vcn"),
    "mn4": ("vss", "in", "xp"), "mp2": ("vring", "in", "xp"), "mp3": ("vring", "inb", "vcp"),
    "mp5": ("vcp", "other", "out"), "mn5": ("vcn", "other", "out"),
    "mp6": ("vring", "gp", "vcp"), "mn6": ("vss", "gn", "vcn"),
    "mp7": ("vcp", "start_slow", "gp"), "mn7": ("vss", "start_slow", "gp"),
    "mp8": ("vdd", "startb", "gn"), "mn8": ("vcn", "startb", "gn"),
    "startn": ("vss", "start_slow", "startb"), "startp": ("vdd", "start_slow", "startb"),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Boxes and labels in a local frame, mapped to the cell by x' = ox + sx*x and y' = oy + sy*y."""

    def __init__(self, cell):
        self.cell = cell
        self.frame = (0.0, 0.0, 1, 1)

    def place(self, x, y, sx=1, sy=1):
        self.frame = (x, y, sx, sy)

    def map(self, x, y):
        ox, oy, sx, sy = self.frame
        return ox + sx * x, oy + sy * y

    def box(self, layer, x0, y0, x1, y1):
        x0, y0 = self.map(x0, y0)
        x1, y1 = self.map(x1, y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, layer="met4pin"):
        x, y = self.map(x, y)
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def contact_centres(start, stop, size, space, margin):
    """Centres of a row of cuts of the given size between start and stop, each at least margin inside."""
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room - size) / (size + space) + 1e-9)) + 1)
    pitch = size + space
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [round(first + i * pitch, 3) for i in range(count)]


# Device rows: source strap (met1) below the diffusion, drain strap (met2) over it and gate strap on top,
# right above the diffusion, so the gate fingers run over as little field as they can
STRAP = 0.3
GATE_GAP = 0.25
GATE_STUB = 0.75
DRAIN_Y = 0.21
END_SD = 0.29
MID_SD = 0.28


class Mos:
    """A multi-finger transistor with vertical gates, drawn with its lower left diffusion corner at (x, y)."""

    def __init__(self, drawing, x, y, polarity, finger, length, fingers, flavour="svt", height=None):
        self.drawing = drawing
        self.x, self.y = x, y
        self.polarity, self.finger, self.length, self.fingers = polarity, finger, length, fingers
        self.width = 2 * END_SD + fingers * length + (fingers - 1) * MID_SD
        height = max(height or finger, finger)
        self.source_y = y - 0.6
        self.drain_y = y + DRAIN_Y - STRAP / 2
        self.gate_y = y + height + GATE_GAP
        self.top = self.gate_y + STRAP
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
        for cut in contact_centres(strap_left, strap_right, 0.17, 0.17, 0.08):
            d.square("licon", cut, self.gate_y + STRAP / 2, 0.17)
        d.box("npc", strap_left - 0.1, self.gate_y - 0.1, strap_right + 0.1, self.gate_y + STRAP + 0.1)
        d.box("li", strap_left, self.gate_y + 0.065, strap_right, self.gate_y + STRAP - 0.065)
        self.strap = (strap_left, strap_right)

        # source and drain columns, alternating, source first; each drain drops a via onto the met2 strap
        columns = [x + END_SD - 0.055 - 0.085]
        columns += [gate + self.length + MID_SD / 2 for gate in gates[:-1]]
        columns.append(gates[-1] + self.length + 0.055 + 0.085)
        rows = contact_centres(y, y + w, 0.17, 0.17, 0.06)
        middle = self.drain_y + STRAP / 2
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
                d.box("met1", column - 0.13, min(rows[0] - 0.145, middle - 0.16), column + 0.13,
                      max(rows[-1] + 0.145, middle + 0.16))
                d.box("via", column - 0.075, middle - 0.075, column + 0.075, middle + 0.075)
        self.left = min(columns[0], strap_left) - 0.13
        self.right = max(columns[-1], strap_right) + 0.13

    def straps(self, spines, source, gate, drain):
        """Run the three straps to their nets' spines; returns each strap's net, height and extent."""
        spans = [(source, self.source_y) + spines.connect(source, self.left, self.right, self.source_y + STRAP / 2)]
        spans.append((drain, self.drain_y) + spines.connect(drain, self.left - 0.03, self.right + 0.03, self.drain_y + STRAP / 2, "met2"))
        # The gate runs along the device on li alone, and met1 only joins its end nearest the spine,
        # because a met1 bar over the whole strap adds about 0.1 fF/um to a ring node.
        left, right = self.strap
        if right - left > 2 * GATE_STUB:
            if spines.x[gate] < (left + right) / 2:
                right = left + GATE_STUB
            else:
                left = right - GATE_STUB
        for cut in contact_centres(left, right, 0.17, 0.19, 0.0):
            self.drawing.square("mcon", cut, self.gate_y + STRAP / 2, 0.17)
        spans.append((gate, self.gate_y) + spines.connect(gate, left, right, self.gate_y + STRAP / 2))
        return spans


def tap_row(drawing, x0, x1, y, polarity):
    """A well or substrate tap bar of 0.4 um with its met1 strap; returns the strap's centre."""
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


def via_stack(drawing, x, y):
    """met1 to met3 at one point; the spine's met3 covers the via2."""
    d = drawing
    d.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(drawing, x, y):
    drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mim(drawing, x, y, width, length):
    """A MIM capacitor with its lower left capm corner at (x, y); returns the met4 top plate."""
    d = drawing
    d.box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    d.box("capm", x, y, x + width, y + length)
    for cx in contact_centres(x, x + width, 0.2, 0.2, 0.3):
        for cy in contact_centres(y, y + length, 0.2, 0.2, 0.3):
            via3(d, cx, cy)
    d.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    return (x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)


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


class Spines:
    """Vertical met3 spines at fixed x, one for each net of a group of devices."""

    def __init__(self, drawing, positions, nets):
        self.drawing = drawing
        self.x = dict(positions)
        self.nets = nets
        self.points = {role: [] for role in positions}
        self.width = {role: 0.34 for role in positions}

    def connect(self, role, left, right, y, layer="met1"):
        spine = self.x[role]
        left, right = min(left, spine - 0.2), max(right, spine + 0.2)
        self.drawing.box(layer, left, y - STRAP / 2, right, y + STRAP / 2)
        if layer == "met1":
            via_stack(self.drawing, spine, y)
        else:
            self.drawing.box("via2", spine - 0.1, y - 0.1, spine + 0.1, y + 0.1)
        self.points[role].append(y)
        return left, right

    def via(self, role, y):
        """A via3 from the spine up to a met4 line crossing it at y."""
        via3(self.drawing, self.x[role], y)
        self.points[role].append(y)

    def reach(self, role, y):
        self.points[role].append(y)

    def finish(self):
        """Draw every spine; returns its extent in the local frame for the collision check."""
        drawn = []
        for role, ys in self.points.items():
            if not ys:
                continue
            x = self.x[role]
            half = self.width[role] / 2
            low, high = min(ys) - 0.2, max(ys) + 0.2
            if high - low < 0.8:
                low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
            self.drawing.box("met3", x - half, low, x + half, high)
            drawn.append((self.nets[role], x - half, low, x + half, high))
        return drawn


# Half stage geometry (um), in the frame of a block of the upper row: x from the block's left edge,
# y from the middle of the channel, upward. The lower row is the same block turned by 180 degrees.
BLOCK_WIDTH = 29.5
BLOCK_PITCH = 30.7
LEFT_DEVICES = 0.7
RIGHT_WELL = 15.6
RIGHT_DEVICES = 16.3
RIGHT_WELL_END = 28.6

# Spines over the substrate devices on the left and over the wells on the right. A ring node's spine keeps
# 1 um or more from its neighbours, and falls between the other row's ring spines where both cross the
# channel. vcn and vcp run in the gap between the two capacitors, 1.2 um from each plate.
LEFT_SPINES = {"in": 1.1, "xp": 2.5, "out": 3.9, "other": 5.3, "gp": 6.6, "start_slow": 7.3, "gn": 8.0,
               "startb": 8.7, "xn": 9.4, "inb": 10.9, "vss": 12.5, "vcn": 14.2}
RIGHT_SPINES = {"vcp": 14.9, "vring": 16.5, "in": 17.9, "inb": 19.3, "xp": 20.0, "out": 21.7, "other": 23.1,
                "gp": 24.5, "vdd": 25.2, "startb": 25.9, "gn": 26.6, "xn": 27.3, "start_slow": 28.0}

# Second device of a shared row, on the left and on the right
LEFT_PAIRED = 3.6
RIGHT_PAIRED = 21.7

# Channel: one deep n-well for the whole core holding every mn3, with the ring nodes on met4 above it
HOLE = 1.8
DNWELL = HOLE + 1.03
RING_WELL = DNWELL + 0.4
LINES = {"ph1": 3.5, "ph3": 2.1, "ph0": 0.7, "ph2": 0.7, "ph5": -0.7, "ph7": -2.1, "ph4": -3.5, "ph6": -3.5}
ROWS = RING_WELL + 1.0
LINE_WIDTH = 0.34

# Supplies and start lines across each row on met4, outside the devices, widest first
BUSES = [("vring", 3.0), ("vss", 1.5), ("vdd", 1.5), ("startb", 0.4), ("start_slow", 0.4)]
BUS_SPACE = 0.6


def device(d, spines, name, x, y, fingers=None):
    """One transistor of the table, or some of its fingers, with its straps; returns the next free height."""
    polarity, flavour, count, finger, length = DEVICES[name]
    mos = Mos(d, x, y + 0.6, polarity, finger, length, fingers or count, flavour)
    mos.straps(spines, *TERMINALS[name])
    return mos.top + 0.3


def pair(d, spines, first, second, x, y):
    """Two transistors side by side on one row, the second at x; their straps share three heights.

    Where the two nets at a height differ, the first device's spine must lie over or left of it and
    the second's over or right of it, so the straps cannot meet.
    """
    height = max(DEVICES[first][3], DEVICES[second][3])
    spans, top = [], 0.0
    for name, left in ((first, LEFT_DEVICES if x < RIGHT_WELL else RIGHT_DEVICES), (second, x)):
        polarity, flavour, count, finger, length = DEVICES[name]
        mos = Mos(d, left, y + 0.6, polarity, finger, length, count, flavour, height)
        spans.append(mos.straps(spines, *TERMINALS[name]))
        top = mos.top
    for (role_a, y_a, left_a, right_a), (role_b, y_b, left_b, right_b) in zip(*spans):
        if role_a != role_b and right_a + 0.14 > left_b:
            raise ValueError(f"straps of {first} ({role_a}) and {second} ({role_b}) meet")
    return top + 0.3


def half_stage(d, nets):
    """Bootstrap inverter and its keeper in the block frame; returns the spines drawn and the block's heights."""
    left = Spines(d, LEFT_SPINES, nets)
    right = Spines(d, RIGHT_SPINES, nets)
    heights = {}

    # isolated p-well of mn3 in the channel, tied to the low rail
    hole_left = LEFT_DEVICES - 0.4
    tap = tap_row(d, LEFT_DEVICES, LEFT_DEVICES + 5.0, -1.5, "p")
    left.connect("vcn", LEFT_DEVICES, LEFT_DEVICES + 5.0, tap)
    polarity, flavour, count, finger, length = DEVICES["mn3"]
    mos = Mos(d, LEFT_DEVICES, -0.4, polarity, finger, length, count, flavour)
    mos.straps(left, "vss", "inb", "vcn")
    heights["hole"] = (hole_left, mos.x + mos.width + 0.4)

    # substrate devices on the left, ring outputs nearest the channel
    y = ROWS + 0.6
    left.connect("vss", LEFT_DEVICES, LEFT_DEVICES + 4.0, tap_row(d, LEFT_DEVICES, LEFT_DEVICES + 4.0, y, "p"))
    y += 0.75
    y = pair(d, left, "mn1", "mn5", LEFT_PAIRED, y)
    y = pair(d, left, "mn4", "mn6", LEFT_PAIRED, y)
    rows = DEVICES["mn2"][2]
    y = device(d, left, "mn2", LEFT_DEVICES, y, (rows + 1) // 2)
    left.connect("vss", LEFT_DEVICES, LEFT_DEVICES + 4.0, tap_row(d, LEFT_DEVICES, LEFT_DEVICES + 4.0, y, "p"))
    y += 0.75
    y = device(d, left, "mn2", LEFT_DEVICES, y, rows // 2)
    for name in ("mn7", "mn8"):
        y = device(d, left, name, LEFT_DEVICES, y)
    left.connect("vss", LEFT_DEVICES, LEFT_DEVICES + 4.0, tap_row(d, LEFT_DEVICES, LEFT_DEVICES + 4.0, y, "p"))
    heights["left"] = y + 0.4

    # well at vdd, merged with the channel's ring
    x = RIGHT_DEVICES
    y = ROWS - 0.3
    right.connect("vdd", x, x + 4.0, tap_row(d, x, x + 4.0, y, "n"))
    y += 0.75
    y = pair(d, right, "mp2", "mp8", RIGHT_PAIRED, y)
    d.box("nwell", RIGHT_WELL, HOLE, RIGHT_WELL_END, y)
    vdd_top = y

    # well at the high rail
    bottom = vdd_top + 1.3
    y = bottom + 0.4
    right.connect("vcp", x, x + 4.0, tap_row(d, x, x + 4.0, y, "n"))
    y += 0.75
    y = pair(d, right, "mp1", "mp5", RIGHT_PAIRED, y)
    y = pair(d, right, "mp3", "mp6", RIGHT_PAIRED, y)
    y = device(d, right, "mp7", x, y)
    right.connect("vcp", x, x + 4.0, tap_row(d, x, x + 4.0, y, "n"))
    y += 0.75
    d.box("nwell", RIGHT_WELL, bottom, RIGHT_WELL_END, y + 0.2)

    # well at vring
    bottom = y + 0.2 + 1.3
    y = bottom + 0.4
    right.connect("vring", x, x + 4.0, tap_row(d, x, x + 4.0, y, "n"))
    y += 0.75
    y = device(d, right, "mp4", x, y)
    d.box("nwell", RIGHT_WELL, bottom, RIGHT_WELL_END, y)
    heights["right"] = y
    return left, right, heights


def join(d, left, right, role, y):
    """A met4 bar joining a net's left and right spines at height y."""
    d.box("met4", left.x[role] - 0.2, y - 0.2, right.x[role] + 0.2, y + 0.2)
    left.via(role, y)
    right.via(role, y)


def finish_block(d, left, right, top, buses, lines, flip):
    """Joins, buses, capacitors and ring-node vias of a half stage above the device rows."""
    for index, role in enumerate(("xn", "xp", "gp", "gn")):
        join(d, left, right, role, top + 0.5 + index * 0.8)

    # buses: every spine of a supply or start net reaches its bus
    for spines in (left, right):
        for role in spines.x:
            name = spines.nets.get(role, role)
            if name in buses and spines.points[role]:
                low, high = buses[name]
                for cut in contact_centres(low, high, 0.2, 0.2, 0.1)[:3]:
                    spines.via(role, cut)

    # ring nodes: every ring spine drops into the channel onto its node's line
    for spines in (left, right):
        for role in ("in", "inb", "out", "other"):
            if spines.points[role]:
                spines.via(role, flip * lines[spines.nets[role]])

    # capacitors over the outer end: the low pump's on the left, the high pump's on the right
    base = max(high for low, high in buses.values()) + 1.6
    (width_n, length_n), (width_p, length_p) = CAPACITORS["cbn"], CAPACITORS["cbp"]
    plate = mim(d, 0.2, base, width_n, length_n)
    left.reach("xn", base + 0.2)
    d.box("met4", plate[2], base + 2.0 - 0.25, left.x["vcn"] + 0.25, base + 2.0 + 0.25)
    left.via("vcn", base + 2.0)
    plate = mim(d, BLOCK_WIDTH - 0.2 - width_p, base, width_p, length_p)
    right.reach("xp", base + 0.2)
    d.box("met4", right.x["vcp"] - 0.25, base + 3.0 - 0.25, plate[0], base + 3.0 + 0.25)
    right.via("vcp", base + 3.0)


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


# Stage pairs along the row, folded so that every pair sits at most two places from the pair it drives:
# a(k) in the upper row and b(k) below it
ORDER = [0, 1, 3, 2]


def bus_plan(bottom):
    buses, y = {}, bottom
    for name, width in BUSES:
        buses[name] = (y, y + width)
        y += width + BUS_SPACE
    return buses


def build(halves=8):
    """The ring core, or the first few half stages of it (a0, b0, a1, ...) for a partial check."""
    cell = gdstk.Cell("ring_core")
    d = Drawing(cell)
    order = [(k, half) for k in ORDER for half in "ab"][:halves]

    # device rows first, to find the common height of the buses
    blocks = []
    top = 0.0
    for k, half in order:
        column = ORDER.index(k)
        if half == "a":
            d.place(column * BLOCK_PITCH, 0.0)
        else:
            d.place(column * BLOCK_PITCH + BLOCK_WIDTH, 0.0, -1, -1)
        left, right, heights = half_stage(d, stage_nets(k, half))
        blocks.append((column, half, d.frame, left, right, heights))
        top = max(top, heights["left"], heights["right"])
    buses = bus_plan(top + 3.8)

    spines = []
    for column, half, frame, left, right, heights in blocks:
        d.frame = frame
        finish_block(d, left, right, top, buses, LINES, frame[3])
        for spine in left.finish() + right.finish():
            spines.append((frame,) + spine)
    d.place(0.0, 0.0)

    # deep n-well under the channel, its ring at vdd and a split between the p-well holes
    columns = max(column for column, *_ in blocks) + 1
    width = (columns - 1) * BLOCK_PITCH + BLOCK_WIDTH
    holes = []
    for column, half, frame, left, right, heights in blocks:
        x0, x1 = heights["hole"]
        ox, oy, sx, sy = frame
        holes.append(tuple(sorted((ox + sx * x0, ox + sx * x1))))
    holes.sort()
    low, high = holes[0][0] - 1.03, holes[-1][1] + 1.03
    d.box("dnwell", low, -DNWELL, high, DNWELL)
    d.box("nwell", low - 0.4, -RING_WELL, high + 0.4, -HOLE)
    d.box("nwell", low - 0.4, HOLE, high + 0.4, RING_WELL)
    edges = [low - 0.4] + [x for hole in holes for x in hole] + [high + 0.4]
    for start, stop in zip(edges[0::2], edges[1::2]):
        d.box("nwell", start, -HOLE, stop, HOLE)

    # ring nodes on met4 along the channel, out to the left or right edge where the buffers connect
    reach = {}
    for column, half, frame, left, right, heights in blocks:
        ox, oy, sx, sy = frame
        for side in (left, right):
            for role in ("in", "inb", "out", "other"):
                if side.points[role]:
                    net = side.nets[role]
                    reach.setdefault(net, []).append(ox + sx * side.x[role])
    edge_left, edge_right = -1.5, width + 1.5
    ports_left = {"ph0", "ph4", "ph3", "ph7"}
    for net, xs in reach.items():
        if halves == 8:
            xs = xs + ([edge_left] if net in ports_left else [edge_right])
        y = LINES[net]
        d.box("met4", min(xs) - 0.2, y - LINE_WIDTH / 2, max(xs) + 0.2, y + LINE_WIDTH / 2)
    check_spines(spines)

    ports = PORTS
    if halves == 8:
        for net in reach:
            x = edge_left if net in ports_left else edge_right
            d.label(net, x, LINES[net])
        start = width + 5.5
        right = start_block(d, start, buses)
        right = supply_joins(d, right + 1.2, buses)
    else:
        right = width
        ports = sorted(reach) + [name for name, _ in BUSES]
        for net in reach:
            d.label(net, min(reach[net]), LINES[net])
        for name, (y0, y1) in buses.items():
            d.label(name, 0.0, (y0 + y1) / 2)
    for sign in (1, -1):
        for name, (y0, y1) in buses.items():
            d.box("met4", -1.0, sign * y0, right, sign * y1)
    if halves == 8:
        for name in ("vdd", "vss", "vring"):
            y0, y1 = buses[name]
            d.label(name, right - 0.5, (y0 + y1) / 2)
    return cell, ports


def check_spines(spines):
    """Spines of different nets from the two rows must not meet where they cross the channel."""
    boxes = []
    for (ox, oy, sx, sy), net, x0, y0, x1, y1 in spines:
        xa, xb = sorted((ox + sx * x0, ox + sx * x1))
        ya, yb = sorted((oy + sy * y0, oy + sy * y1))
        boxes.append((net, xa, ya, xb, yb))
    for index, (net, xa, ya, xb, yb) in enumerate(boxes):
        for other, xc, yc, xd, yd in boxes[index + 1:]:
            if net != other and xa < xd + 0.3 and xc < xb + 0.3 and ya < yd + 0.3 and yc < yb + 0.3:
                raise ValueError(f"spines of {net} and {other} meet near ({xa:.2f}, {ya:.2f})")


START_SPINES = {"start": 2.2, "start_slow": 3.0, "startb": 3.8, "vdd": 4.6, "vss": 5.4}


def start_block(d, x, buses):
    """Start release beside the upper row: the RC low-pass and the inverter for the keepers."""
    d.place(x, 0.0)
    nets = {name: name for name in START_SPINES}
    spines = Spines(d, START_SPINES, nets)
    y = ROWS + 0.6
    spines.connect("vss", 0.5, 1.5, tap_row(d, 0.5, 1.5, y, "p"))
    y = device(d, spines, "startn", 0.5, y + 0.75)
    bottom = y + 0.5
    spines.connect("vdd", 0.5, 1.5, tap_row(d, 0.5, 1.5, bottom + 0.4, "n"))
    y = device(d, spines, "startp", 0.5, bottom + 1.15)
    d.box("nwell", 0.0, bottom, 1.9, y + 0.2)

    ends = resistor(d, 7.2, y + 1.5, START_RESISTOR)
    spines.connect("start", 7.075, 7.325, ends[0])
    spines.connect("start_slow", 7.075, 7.325, ends[1])

    # the start port on met4 at the foot of its spine
    spine = START_SPINES["start"]
    foot = ends[0] - 1.5
    spines.via("start", foot)
    d.box("met4", spine - 0.5, foot - 0.5, spine + 0.5, foot + 0.5)
    d.label("start", spine, foot)

    for role in ("start_slow", "startb", "vdd", "vss"):
        low, high = buses[role]
        for cut in contact_centres(low, high, 0.2, 0.2, 0.1)[:3]:
            spines.via(role, cut)

    # the filter capacitor over the buses' far side, its top plate dropped onto the start_slow bus
    base = max(high for low, high in buses.values()) + 1.6
    width, length = CAPACITORS["cstart"]
    plate = mim(d, 0.2, base, width, length)
    spines.reach("vss", base + 0.2)
    low, high = buses["start_slow"]
    d.box("met4", plate[0], low, plate[0] + 1.0, plate[1] + 0.5)
    spines.finish()
    d.place(0.0, 0.0)
    return x + width + 0.4


def supply_joins(d, x, buses):
    """Met3 straps joining each bus of the upper row to its twin in the lower row; returns the right edge."""
    for name, (y0, y1) in buses.items():
        width = y1 - y0
        d.box("met3", x, -y1, x + width, y1)
        for sign in (1, -1):
            for cx in contact_centres(x, x + width, 0.2, 0.2, 0.1):
                for cy in contact_centres(y0, y1, 0.2, 0.2, 0.1):
                    via3(d, cx, sign * cy)
        x += width + 0.6
    return x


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
    # a fixed timestamp, so that the GDS's hash changes only with its drawing
    library.write_gds(args.output, timestamp=datetime(2000, 1, 1))
    print(" ".join(ports))


if __name__ == "__main__":
    main()
