"""Layout of the core: the OTA and the trim DAC, drawn on the SKY130 layers."""

import math
import os
import sys

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5)}

# RULES
CUT = 0.17           # licon and mcon
CUT_PITCH = 0.34
VIA_CUT = 0.15
RING = 0.6           # tap ring width
HEAD = 0.65          # gate head beyond the diffusion
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=CUT):
    half = size / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def cuts_along(start, stop, margin):
    """Centres of licons that fit between start and stop, leaving margin at each end."""
    span = stop - start - 2 * margin
    count = max(1, int(math.floor((span - CUT) / CUT_PITCH + 1e-9)) + 1)
    first = (start + stop) / 2 - (count - 1) * CUT_PITCH / 2
    return [first + i * CUT_PITCH for i in range(count)]


def mcon(cell, x, y):
    """li to met1 with its met1 pad."""
    cut(cell, MCON, x, y)
    box(cell, MET1, x - 0.145, y - 0.18, x + 0.145, y + 0.18)


def via(cell, x, y):
    """met1 to met2 with pads on both."""
    cut(cell, VIA, x, y, VIA_CUT)
    box(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def hline(cell, layer, x0, x1, y, width=0.3):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.3):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def label(cell, layer, text, x, y):
    purpose = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=purpose[0], texttype=purpose[1]))


# DEVICES
class Row:
    """MOS fingers on one diffusion: strips of source or drain between vertical gates.

    heads gives each gate's contact side ("top", "bottom" or None).
    """

    def __init__(self, cell, x0, y0, width, length, strips, heads, strip_widths=None):
        self.y0, self.y1 = y0, y0 + width
        count = len(strips)
        widths = strip_widths or [0.5] * count
        self.strips, self.gates = [], []
        x = x0
        for index in range(count):
            self.strips.append((x, x + widths[index]))
            x += widths[index]
            if index < count - 1:
                self.gates.append((x, x + length))
                x += length
        self.x0, self.x1 = x0, x
        self.nets = strips
        box(cell, DIFF, x0, self.y0, self.x1, self.y1)

        for left, right in self.strips:
            centre = (left + right) / 2
            for y in cuts_along(self.y0, self.y1, 0.12):
                cut(cell, LICON, centre, y)
            box(cell, LI, centre - 0.085, self.y0 + 0.04, centre + 0.085, self.y1 - 0.04)

        self.heads = {}
        for (left, right), side in zip(self.gates, heads):
            box(cell, POLY, left, self.y0 - 0.13, right, self.y1 + 0.13)
            if side is None:
                continue
            centre = (left + right) / 2
            wide = right - left >= 0.33
            pad_left, pad_right = (left, right) if wide else (centre - 0.165, centre + 0.165)
            sign = 1 if side == "top" else -1
            base = self.y1 if side == "top" else self.y0
            cut_y = base + sign * 0.485
            box(cell, POLY, left, base, right, base + sign * HEAD)
            box(cell, POLY, pad_left, base + sign * 0.2, pad_right, base + sign * HEAD)
            xs = cuts_along(pad_left, pad_right, 0.08) if wide else [centre]
            for x in xs:
                cut(cell, LICON, x, cut_y)
            li_left, li_right = min(xs) - 0.085, max(xs) + 0.085
            box(cell, LI, li_left, cut_y - 0.165, li_right, cut_y + 0.165)
            self.heads.setdefault(side, []).append((pad_left, pad_right, cut_y))

        for side, items in self.heads.items():
            y = items[0][2]
            box(cell, NPC, min(i[0] for i in items) - 0.1, y - 0.19, max(i[1] for i in items) + 0.1, y + 0.19)

    def centre(self, index):
        left, right = self.strips[index]
        return (left + right) / 2

    def gate_centre(self, index):
        left, right = self.gates[index]
        return (left + right) / 2

    def head_y(self, side):
        return self.heads[side][0][2]

    def bus(self, cell, net, y, x_from=None, x_to=None):
        """met1 bus across the row at y, with an mcon on every strip of net."""
        xs = [self.centre(i) for i, name in enumerate(self.nets) if name == net]
        for x in xs:
            mcon(cell, x, y)
        left = min(xs) if x_from is None else min(x_from, min(xs))
        right = max(xs) if x_to is None else max(x_to, max(xs))
        hline(cell, MET1, left - 0.145, right + 0.145, y)

    def trunks(self, cell, taps):
        """A bus of each (net, y, trunk x) out to its met2 trunk, with the via onto it."""
        for net, y, x in taps:
            self.bus(cell, net, y, x_to=x)
            via(cell, x, y)

    def head_bar(self, cell, side, first, last):
        """li bar over the heads of gates first..last on one side."""
        y = self.head_y(side)
        box(cell, LI, self.gates[first][0], y - 0.165, self.gates[last][1], y + 0.165)
        return y


def matched_row(cell, x0, y0, width, pattern, drains, source, rail, heads):
    """Four fingers of L = 4 in pattern (ABBA or BAAB) with a dummy at each end.

    The dummies stand on their own diffusion with every terminal on rail, so LVS drops them.
    """
    strips = [drains[pattern[0]]]
    for index, finger in enumerate(pattern):
        strips.append(source if index % 2 == 0 else drains[finger])
    left = Row(cell, x0, y0, width, 4.0, [rail, rail], ["top"], [0.3, 0.45])
    row = Row(cell, left.x1 + 0.3, y0, width, 4.0, strips, heads, [0.45] * 5)
    right = Row(cell, row.x1 + 0.3, y0, width, 4.0, [rail, rail], ["top"], [0.45, 0.3])
    y = left.head_y("top")
    box(cell, LI, 0.3, y - 0.165, left.strips[1][1], y + 0.165)
    box(cell, LI, right.strips[0][0], y - 0.165, XR - 0.3, y + 0.165)
    for dummy in (left, right):
        for strip in range(2):
            x = dummy.centre(strip)
            box(cell, LI, x - 0.085, y0 + width - 0.3, x + 0.085, y)
    row.end = right.x1
    return row


def ring(cell, x0, y0, x1, y1, kind):
    """Tap ring with licons and li; kind is "p" (substrate) or "n" (n-well)."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, TAP, sx0, sy0, sx1, sy1)
        box(cell, LI, sx0 + 0.05, sy0 + 0.05, sx1 - 0.05, sy1 - 0.05)
    implant = PSDM if kind == "p" else NSDM
    box(cell, implant, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + RING + 0.13)
    box(cell, implant, x0 - 0.13, y1 - RING - 0.13, x1 + 0.13, y1 + 0.13)
    box(cell, implant, x0 - 0.13, y0 - 0.13, x0 + RING + 0.13, y1 + 0.13)
    box(cell, implant, x1 - RING - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    middle = RING / 2
    for x in cuts_along(x0 + 0.1, x1 - 0.1, 0.0)[::2]:
        cut(cell, LICON, x, y0 + middle)
        cut(cell, LICON, x, y1 - middle)
    for y in cuts_along(y0 + RING + 0.1, y1 - RING - 0.1, 0.0)[::2]:
        cut(cell, LICON, x0 + middle, y)
        cut(cell, LICON, x1 - middle, y)
    if kind == "n":
        box(cell, NWELL, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def tap_strip(cell, x0, y0, x1, y1, kind, joined=False):
    """Extra tap inside a ring, so that no diffusion lies 15 um or more from a tap.

    A joined strip runs from one side of its ring to the other, and its li merges with the ring's.
    """
    box(cell, TAP, x0, y0, x1, y1)
    reach = 0.1 if joined else -0.05
    box(cell, LI, x0 + 0.05, y0 - reach, x1 - 0.05, y1 + reach)
    box(cell, PSDM if kind == "p" else NSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    if x1 - x0 < y1 - y0:
        for y in cuts_along(y0 + 0.1, y1 - 0.1, 0.0)[::2]:
            cut(cell, LICON, (x0 + x1) / 2, y)
    else:
        for x in cuts_along(x0 + 0.1, x1 - 0.1, 0.0)[::2]:
            cut(cell, LICON, x, (y0 + y1) / 2)


def tie(cell, x, y):
    """Ring li to a met2 trunk above it."""
    mcon(cell, x, y)
    via(cell, x, y)


# TRIM DAC ARRAY
# Drawn with the channel along x and placed turned by 90 degrees, so the 16 um gates stand vertical.
UNIT_L = 16.0
UNIT_PITCH = 1.5
ROWS = 17                      # 15 units and a dummy at each end
BUS_NETS = ["VSS", "sink4", "sink3", "sink2", "sink1", "sink0", "diode"]
BUS_PITCH = 0.6
COLUMN = UNIT_L + 1.0          # source strip, gate, drain strip
CHANNEL = 0.4 + len(BUS_NETS) * BUS_PITCH + 0.4
HEAD_Y = (ROWS - 1) * UNIT_PITCH + 1.0


def dac_groups():
    """Group of every unit of the 3 x 15 array, each group point-symmetric about the centre."""
    rows, columns = 15, 3
    centre = (rows // 2, columns // 2)
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    half = sorted([cell for cell in cells if cell < centre and cell != centre],
                  key=lambda cell: ((cell[0] - centre[0]) ** 2 + (4 * (cell[1] - centre[1])) ** 2, cell))
    pairs = {"fixed": 7, "sink4": 8, "sink3": 4, "sink2": 2, "sink1": 1}
    total = sum(pairs.values())
    taken = {name: 0 for name in pairs}
    groups = {centre: "sink0"}
    for step, cell in enumerate(half, start=1):
        name = max(pairs, key=lambda n: (pairs[n] * step / total - taken[n], pairs[n]))
        taken[name] += 1
        groups[cell] = name
        groups[(2 * centre[0] - cell[0], 2 * centre[1] - cell[1])] = name
    return groups


def draw_dac(library):
    """The array, with its channel along x. Returns the cell, its length and the bus lines' y.

    Every unit of the dummy columns is on VSS. The bottom dummy row has its own gate on VSS. The top
    dummy row shares its column's gate, so its source and drain are tied to VBN as well.
    """
    cell = library.new_cell("core_dac")
    groups = dac_groups()
    bus_y = [-2.0 - BUS_PITCH * b for b in range(len(BUS_NETS))]
    columns = []
    x = 0.0
    for column in range(5):
        active = column not in (0, 4)
        columns.append((x, active))
        x += COLUMN + (CHANNEL if active else 0.6)
    x_end = x - 0.6 + 0.9
    head = HEAD_Y + 0.485

    for column, (xc, active) in enumerate(columns):
        left, right = xc + 0.25, xc + COLUMN - 0.25
        gate_left, gate_right = xc + 0.5, xc + 0.5 + UNIT_L
        for row in range(ROWS):
            y0 = row * UNIT_PITCH
            box(cell, DIFF, xc, y0, xc + COLUMN, y0 + 1.0)
            for y in cuts_along(y0, y0 + 1.0, 0.12):
                cut(cell, LICON, left, y)
                cut(cell, LICON, right, y)
        xs = cuts_along(gate_left, gate_right, 0.08)

        def gate_head(y):
            for xh in xs:
                cut(cell, LICON, xh, y)
            box(cell, LI, xs[0] - 0.085, y - 0.165, xs[-1] + 0.085, y + 0.165)
            box(cell, NPC, gate_left - 0.1, y - 0.19, gate_right + 0.1, y + 0.19)

        gate_head(head)
        box(cell, LI, left - 0.085, bus_y[0] - 0.165, left + 0.085, UNIT_PITCH - 0.54 if active else HEAD_Y - 0.04)
        mcon(cell, left, bus_y[0])
        if not active:
            box(cell, POLY, gate_left, -0.13, gate_right, HEAD_Y + HEAD)
            box(cell, LI, left - 0.085, head - 0.165, xs[0], head + 0.165)
            box(cell, LI, left - 0.085, HEAD_Y - 0.2, left + 0.085, HEAD_Y + 1.1)
            box(cell, LI, right - 0.085, bus_y[0] - 0.165, right + 0.085, HEAD_Y - 0.04)
            mcon(cell, right, bus_y[0])
            continue

        # bottom dummy: own gate, headed below and tied to the source strip
        box(cell, POLY, gate_left, -HEAD, gate_right, 1.13)
        box(cell, POLY, gate_left, UNIT_PITCH - 0.13, gate_right, HEAD_Y + HEAD)
        gate_head(-0.485)
        box(cell, LI, left - 0.085, -0.65, xs[0], -0.32)

        # active sources
        box(cell, LI, left - 0.085, UNIT_PITCH + 0.04, left + 0.085, (ROWS - 1) * UNIT_PITCH - 0.54)
        box(cell, LI, left - 0.085, 0.5, left + 0.085, UNIT_PITCH + 0.5)

        # top dummy on VBN
        top_row = (ROWS - 1) * UNIT_PITCH
        for xt in (left, right):
            box(cell, LI, xt - 0.085, top_row + 0.04, xt + 0.085, head + 0.165)
        box(cell, LI, xs[-1], head - 0.165, right + 0.085, head + 0.165)
        box(cell, LI, left - 0.085, head - 0.165, xs[0], head + 0.165)
        for xh in xs[2:-2:6]:
            mcon(cell, xh, head)

        # drains to the channel
        channel = [xc + COLUMN + 0.4 + BUS_PITCH * b + 0.15 for b in range(len(BUS_NETS))]
        for row in range(ROWS - 1):
            y = row * UNIT_PITCH + 0.5
            net = groups[(row - 1, column - 1)] if row > 0 else "VSS"
            net = "VSS" if net == "fixed" else net  # spare sites, drains on VSS
            box(cell, LI, right - 0.085, y - 0.46, right + 0.085, y + 0.46)
            mcon(cell, right, y)
            bus = channel[BUS_NETS.index(net)]
            hline(cell, MET1, right - 0.145, bus + 0.16, y)
            cut(cell, VIA, bus, y, VIA_CUT)
        for b, xb in enumerate(channel):
            vline(cell, MET2, xb, bus_y[b] - 0.16, (ROWS - 2) * UNIT_PITCH + 0.66)
            via(cell, xb, bus_y[b])

    tap_strip(cell, 0.1, -1.5, x_end - 0.7, -1.05, "p")
    tap_strip(cell, 0.1, HEAD_Y + 1.0, x_end - 0.7, HEAD_Y + 1.45, "p")
    for y in bus_y:
        hline(cell, MET1, -0.2, x_end, y)
    hline(cell, MET1, -0.2, x_end, head, 0.31)
    box(cell, NSDM, -0.2, -0.13, x_end - 0.7, HEAD_Y + 0.2)
    return cell, x_end, bus_y


# FLOORPLAN
# Rings span the full width. VSS runs over the left ring sides and VDD over the right ones, with
# VBN inside on the left and tail, diode and OUT inside on the right, so INN stays on the far side of OUT.
XR = 42.8
X_VSS, X_VBN = 0.3, 1.6
X_TAIL, X_DIODE, X_OUT, X_VDD = 39.8, 40.6, 41.4, XR - 0.3
RING_TIES = 2.0


def ring_ties(cell, x, y0, y1, taken):
    """Ring to trunk at every RING_TIES, clear of the buses already landed on that trunk."""
    for y in cuts_along(y0 + 1.0, y1 - 1.0, 0.0)[:: int(RING_TIES / CUT_PITCH)]:
        if all(abs(y - other) > 0.8 for other in taken):
            tie(cell, x, y)


def draw_core():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("core")
    dac, dac_end, dac_bus_y = draw_dac(library)

    # TRIM DAC
    origin_x, origin_y = X_DIODE + dac_bus_y[-1], 1.4
    top.add(gdstk.Reference(dac, (origin_x, origin_y), rotation=math.pi / 2))
    dac_top = origin_y + dac_end
    ring(top, 0, 0, XR, dac_top + 1.3, "p")
    rings = [(X_VSS, 0, dac_top + 1.3)]
    vline(top, MET2, X_VSS, 0, 158.35)
    line_x = [origin_x - y for y in dac_bus_y]
    vline(top, MET1, line_x[0], dac_top - 0.2, dac_top + 1.0)
    mcon(top, line_x[0], dac_top + 1.0)
    for x in line_x[1:]:
        via(top, x, dac_top - 0.3)
    vbn_x = origin_x - (HEAD_Y + 0.485)
    via(top, vbn_x, dac_top - 0.3)
    hline(top, MET2, X_VBN - 0.15, vbn_x + 0.16, dac_top - 0.3)

    # SWITCHES AND INVERTERS
    n_bottom, n_top = 105.0, 116.22
    ring(top, 0, n_bottom, XR, n_top, "p")
    rings.append((X_VSS, n_bottom, n_top))
    level = {net: 106.4 + 0.6 * i for i, net in
             enumerate(["trim_sum", "sink4", "sink3", "sink2", "sink1", "sink0", "diode", "OUT"])}
    for net, x in zip(BUS_NETS[1:6], line_x[1:6]):
        vline(top, MET2, x, dac_top - 0.3, level[net] + 0.16)
        via(top, x, level[net])
    switch_top, n_row, p_row = 112.2, 113.6, 119.42
    bits = ["sign", "enable4", "enable3", "enable2", "enable1", "enable0"]
    inputs = ["TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
    widths = [0.8, 0.8, 0.8]
    trim_sum_x = []
    for index, (bit, port) in enumerate(zip(bits, inputs)):
        xi = 14.0 + 3.6 * index
        out, out_b = bit, bit + "_b"
        n = Row(top, xi, n_row, 0.42, 0.15, [out_b, "VSS", out], ["top", "top"], widths)
        p = Row(top, xi, p_row, 0.84, 0.15, [out_b, "VDD", out], ["bottom", "bottom"], widths)
        n.bus(top, "VSS", n_row + 0.21, x_from=X_VSS)
        p.bus(top, "VDD", p_row + 0.42, x_to=X_VDD)
        box(top, LI, n.centre(1) - 0.085, n_row - 0.3, n.centre(1) + 0.085, n_row + 0.38)
        t = n_row + 0.42
        for strip in (0, 2):
            xs = n.centre(strip)
            box(top, LI, xs - 0.085, t - 0.1, xs + 0.085, t + 1.1)
            mcon(top, xs, t + 0.935)
            box(top, LI, xs - 0.085, p_row - 1.1, xs + 0.085, p_row + 0.1)
            mcon(top, xs, p_row - 0.935)
            vline(top, MET1, xs, t + 0.935, p_row - 0.935, 0.29)
        g0, g1 = n.gate_centre(0), n.gate_centre(1)
        mcon(top, g0, t + 0.485)
        via(top, g0, t + 0.485)
        mcon(top, g0, p_row - 0.485)
        via(top, g0, p_row - 0.485)
        vline(top, MET2, g0, t + 0.485, p_row - 0.485)
        label(top, MET2, port, g0, t + 2.0)
        mcon(top, g1, t + 0.485)
        mcon(top, g1, p_row - 0.485)
        vline(top, MET1, g1, t + 0.485, p_row - 0.485, 0.29)
        hline(top, MET1, n.centre(0) - 0.145, g1 + 0.145, t + 2.7)

        # switch below, its gate head joined to the driver's drains in li
        if index == 0:
            steer = Row(top, xi - 0.275, switch_top - 1.0, 1.0, 0.15, ["OUT", "trim_sum", "diode"],
                        ["top", "top"], [0.6, 1.75, 0.6])
            for strip in (0, 2):
                xs = n.centre(strip)
                box(top, LI, xs - 0.085, steer.head_y("top") - 0.165, xs + 0.085, n_row + 0.1)
            switch, nets = steer, ["OUT", "trim_sum", "diode"]
        else:
            xs = n.centre(2)
            switch = Row(top, xs - 0.675, switch_top - 0.42, 0.42, 0.15, ["sink" + str(5 - index), "trim_sum"],
                         ["top"], [0.6, 0.6])
            box(top, LI, xs - 0.085, switch.head_y("top") - 0.165, xs + 0.085, n_row + 0.1)
            nets = ["sink" + str(5 - index), "trim_sum"]
        for strip, net in enumerate(nets):
            xs = switch.centre(strip)
            box(top, LI, xs - 0.085, level[net] - 0.165, xs + 0.085, switch.y0 + 0.2)
            mcon(top, xs, level[net])
            if net == "trim_sum":
                trim_sum_x.append(xs)
            else:
                target = {"OUT": X_OUT, "diode": X_DIODE}.get(net, line_x[BUS_NETS.index(net)] if net in BUS_NETS else None)
                hline(top, MET1, xs - 0.145, target + 0.16, level[net])
                via(top, target, level[net])
    via(top, X_VSS, n_row + 0.21)
    via(top, X_VDD, p_row + 0.42)
    hline(top, MET1, min(trim_sum_x) - 0.145, max(trim_sum_x) + 0.145, level["trim_sum"])
    box(top, NSDM, 13.4, 110.9, 35.3, n_row + 0.7)
    box(top, PSDM, 13.7, p_row - 0.3, 35.0, p_row + 1.14)
    p_bottom, p_top = n_top + 1.2, 121.6
    ring(top, 0, p_bottom, XR, p_top, "n")
    rings.append((X_VDD, p_bottom, p_top))

    # TAIL AND INPUT PAIR
    b_bottom, b_top = 122.8, 158.35
    ring(top, 0, b_bottom, XR, b_top, "p")
    rings.append((X_VSS, b_bottom, b_top))
    tail_y = 124.6
    tail = Row(top, 2.5, tail_y, 16.0, 4.0, ["VSS", "VSS", "tail", "VSS", "tail", "VSS", "tail", "VSS", "VSS"],
               ["top"] + ["bottom"] * 6 + ["top"], [0.5] * 9)
    tail.bus(top, "VSS", tail_y + 5.0, x_from=X_VSS)
    tail.bus(top, "tail", tail_y + 11.0, x_to=X_TAIL)
    via(top, X_VSS, tail_y + 5.0)
    via(top, X_TAIL, tail_y + 11.0)
    y = tail.head_bar(top, "bottom", 1, 6)
    for xm in (tail.gate_centre(1), tail.gate_centre(6)):
        mcon(top, xm, y)
    hline(top, MET1, X_VBN - 0.16, tail.gate_centre(6), y)
    via(top, X_VBN, y)
    vline(top, MET2, X_VBN, dac_top - 0.46, y + 0.16)
    label(top, MET2, "VBN", X_VBN, y - 2.0)
    y = tail.head_y("top")
    box(top, LI, 0.3, y - 0.165, tail.gates[0][1], y + 0.165)
    box(top, LI, tail.gates[7][0], y - 0.165, XR - 0.3, y + 0.165)

    pair_x = 7.0
    for row_y, pattern in [(142.6, "BAAB"), (150.5, "ABBA")]:
        drains = {"A": "diode", "B": "OUT"}
        row = matched_row(top, pair_x, row_y, 6.0, pattern, drains, "tail", "VSS",
                          ["top" if g == "A" else "bottom" for g in pattern])
        row.trunks(top, [("diode", row_y + 1.0, X_DIODE), ("tail", row_y + 3.0, X_TAIL), ("OUT", row_y + 5.0, X_OUT)])
        a = [i for i, g in enumerate(pattern) if g == "A"]
        b = [i for i, g in enumerate(pattern) if g == "B"]
        inp_y = row.head_bar(top, "top", min(a), max(a))
        inn_y = row.head_bar(top, "bottom", min(b), max(b))
        link_x = row.gate_centre(1)
        mcon(top, link_x - 1.0, inp_y)
        via(top, link_x - 1.0, inp_y)
        mcon(top, link_x + 1.0, inn_y)
        via(top, link_x + 1.0, inn_y)
        if pattern == "ABBA":
            top_inp, top_inn = inp_y, inn_y
        else:
            low_inp, low_inn = inp_y, inn_y
    pair_end = row.end
    vline(top, MET2, link_x - 1.0, low_inp, top_inp)
    vline(top, MET2, link_x + 1.0, low_inn, top_inn)
    label(top, MET2, "INP", link_x - 1.0, (low_inp + top_inp) / 2)
    label(top, MET2, "INN", link_x + 1.0, (low_inn + top_inn) / 2)
    vline(top, MET2, X_TAIL, tail_y + 10.84, 153.66)
    box(top, NSDM, 2.2, tail_y - 1.1, 39.3, 141.4)
    box(top, NSDM, pair_x - 0.15, 141.4, pair_end + 0.15, 157.4)
    box(top, LVTN, pair_x - 0.15, 142.2, pair_end + 0.15, 156.9)
    tap_strip(top, pair_x - 0.7, 141.6, pair_x - 0.3, b_top - RING, "p")
    box(top, LI, pair_x - 0.65, b_top - RING - 0.1, pair_x - 0.35, b_top - RING + 0.1)
    tap_strip(top, pair_end + 0.3, 141.6, pair_end + 0.7, b_top - RING, "p")
    box(top, LI, pair_end + 0.35, b_top - RING - 0.1, pair_end + 0.65, b_top - RING + 0.1)

    # LOAD MIRROR
    a_bottom, a_top = 159.6, 215.2
    ring(top, 0, a_bottom, XR, a_top, "n")
    rings.append((X_VDD, a_bottom, a_top))
    for row_y, pattern in [(161.4, "BAAB"), (188.3, "ABBA")]:
        drains = {"A": "diode", "B": "OUT"}
        row = matched_row(top, pair_x, row_y, 25.0, pattern, drains, "VDD", "VDD", ["bottom"] * 4)
        row.trunks(top, [("diode", row_y + 2.0, X_DIODE), ("VDD", row_y + 12.5, X_VDD), ("OUT", row_y + 23.0, X_OUT)])
        y = row.head_bar(top, "bottom", 0, 3)
        for xm in (row.gate_centre(0), row.gate_centre(3)):
            mcon(top, xm, y)
        hline(top, MET1, row.gate_centre(0), X_DIODE + 0.16, y)
        via(top, X_DIODE, y)
        mirror_top = row_y + 23.0
    box(top, PSDM, pair_x - 0.15, 160.7, pair_end + 0.15, 214.1)
    tap_strip(top, pair_x - 0.7, a_bottom + RING, pair_x - 0.3, a_top - RING, "n", joined=True)
    tap_strip(top, pair_end + 0.3, a_bottom + RING, pair_end + 0.7, a_top - RING, "n", joined=True)

    # TRUNKS AND PORTS
    landed = {X_VSS: [n_row + 0.21, tail_y + 5.0],
              X_VDD: [p_row + 0.42, 161.4 + 12.5, 188.3 + 12.5]}
    for x, y0, y1 in rings:
        ring_ties(top, x, y0, y1, landed[x])
    vline(top, MET2, X_DIODE, dac_top - 0.46, mirror_top - 20.84)
    vline(top, MET2, X_OUT, level["OUT"] - 0.16, mirror_top + 0.16)
    vline(top, MET2, X_VDD, p_bottom, a_top)
    label(top, MET2, "OUT", X_OUT, 140.0)
    label(top, MET2, "DIODE", X_DIODE, 135.0)
    label(top, MET2, "VDD", X_VDD, 200.0)
    label(top, MET2, "VSS", X_VSS, 50.0)
    return library


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    draw_core().write_gds(path)
