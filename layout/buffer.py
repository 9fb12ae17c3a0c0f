"""Drawn unity-gain buffer"""

import argparse
import pathlib
import sys

import gdstk

from layout import mos
from layout.mos import LayoutError

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "buffer.spice"
TARGET = ROOT / "build" / "gds" / "buffer.gds"
NAME = "buffer"
PORTS = ("VDD", "VSS", "INP", "INN", "VOUT", "VBP", "VBPC", "ENB")

# the zero resistor's far end lands on this net's line beside the mirror load
MILLER_RETURN = "out1"

# GDS property on every gate finger of the pair and the load, naming its device
UNIT_PROPERTY = 1
MATCHED = ("xmp1", "xmp2", "xmn1a", "xmn1b", "xmn2a", "xmn2b")

# routing (um)
WIRE = mos.WIRE
LINE_PITCH = 0.6
LINE_GAP = 0.45             # Activ edge to its first line, or bar to its first gate line
PAD = 0.29
PAD_LONG = 0.5              # a lone via pad on Metal2 to Metal4 needs 0.144 um2
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21}
TIE_GAP = 0.5
ISLAND_GAP = 0.21           # a dummy's Activ to its row's
WELL_TIE = 0.8              # NWell beyond an ntap in thick oxide
WELL_SPACE = 1.0            # NWell to the nearest substrate tie
OXIDE = 0.34
OXIDE_LOW = 0.3             # thick oxide below the bottom strip's Activ

# block outline: the pair's row sets the width
LEFT = mos.WELL
TRUNK = 1.45                # first trunk from the block's edge
RESISTOR_GAP = 1.0          # rppd body to body, SalBlocks 0.6 apart
RESISTOR_MARGIN = 1.86      # tie column to the first resistor body, clear of the thick oxide
HOLD_UNITS = 10             # hold resistor units, each as tall as the output device's fingers
ZERO_UNITS = 2

# cap_cmim top-plate connections
TOPVIA = 0.42
TOPVIA_METAL5 = 0.62
TOP_STRIP = 1.64            # least TopMetal1 width
ISLAND_CLEAR = 0.2          # top-plate island beyond the Metal5 plate's spacing
HOLD_STEP = 2.4             # hold trunk right of the zero resistor's island
HOLD_RISE = 5.0             # hold capacitor's island above the zero resistor's


class Router:
    """Wires and vias by net, refusing a shape that comes too close to another net on the same metal."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.shapes = []

    def rect(self, layer, net, p0, p1):
        x0, x1 = sorted((mos.snap(p0[0]), mos.snap(p1[0])))
        y0, y1 = sorted((mos.snap(p0[1]), mos.snap(p1[1])))
        space = SPACE.get(layer)
        if space is not None:
            for other_layer, other, a0, b0, a1, b1 in self.shapes:
                if other_layer == layer and other != net and x0 - space < a1 - 1e-6 and a0 < x1 + space - 1e-6 \
                        and y0 - space < b1 - 1e-6 and b0 < y1 + space - 1e-6:
                    raise LayoutError(f"{net} on {layer} ({x0:.3f}, {y0:.3f})..({x1:.3f}, {y1:.3f}) comes within "
                                      f"{space} um of {other} ({a0:.3f}, {b0:.3f})..({a1:.3f}, {b1:.3f})")
            self.shapes.append((layer, net, x0, y0, x1, y1))
        self.drawing.rect(layer, (x0, y0), (x1, y1))

    def hline(self, net, y, x0, x1, layer="Metal2"):
        x0, x1 = min(x0, x1), max(x0, x1)
        self.rect(layer, net, (x0 - WIRE / 2, y - WIRE / 2), (x1 + WIRE / 2, y + WIRE / 2))

    def vline(self, net, x, y0, y1, layer="Metal3"):
        y0, y1 = min(y0, y1), max(y0, y1)
        self.rect(layer, net, (x - WIRE / 2, y0 - WIRE / 2), (x + WIRE / 2, y1 + WIRE / 2))

    def via(self, net, point, bottom, top, lone=(1, 0)):
        """Vias from one metal up to another; pads between the ends are long in the direction `lone`."""
        low, high = mos.METALS.index(bottom), mos.METALS.index(top)
        x, y = point
        for index in range(low, high):
            self.drawing.box(mos.VIAS[index], point, (mos.VIA, mos.VIA))
        for index in range(low, high + 1):
            inner = low < index < high
            w = PAD_LONG if inner and lone[0] else PAD
            h = PAD_LONG if inner and lone[1] else PAD
            self.rect(mos.METALS[index], net, (x - w / 2, y - h / 2), (x + w / 2, y + h / 2))

    def stub(self, net, x, y0, y1, width=mos.COLUMN):
        """A Metal1 run from y0 to y1, ending in a via onto the Metal2 line at y1."""
        end = y1 + (PAD / 2 if y1 > y0 else -PAD / 2)
        self.rect("Metal1", net, (x - width / 2, y0), (x + width / 2, end))
        self.via(net, (x, y1), "Metal1", "Metal2")


def devices(path=NETLIST):
    """The buffer's devices from its netlist, each checked against the nets the drawing wires."""
    found = mos.read_devices(path, NAME)
    expected = {
        "xmpt": ("tail_s", "VBP", "VDD", "VDD"), "xmptc": ("tail", "VBPC", "tail_s", "VDD"),
        "xmp1": ("mirror", "INN", "tail", "VDD"), "xmp2": ("out1", "INP", "tail", "VDD"),
        "xmn1a": ("mirror_low", "mirror", "VSS", "VSS"), "xmn1b": ("mirror", "mirror", "mirror_low", "VSS"),
        "xmn2a": ("out1_low", "mirror", "VSS", "VSS"), "xmn2b": ("out1", "mirror", "out1_low", "VSS"),
        "xmps": ("out_s", "VBP", "VDD", "VDD"), "xmpsc": ("VOUT", "VBPC", "out_s", "VDD"),
        "xmn5": ("VOUT", "out1", "VSS", "VSS"), "xrz": (MILLER_RETURN, "zc", "VSS"),
        "xcc": ("zc", "VOUT"), "xmoff2": ("VOUT", "ENB", "VSS", "VSS"), "xmwake1": ("wake", "ENB", "VDD", "VDD"),
        "xmwake2": ("wake", "ENB", "VSS", "VSS"), "xrhold": ("ENB", "hold", "VSS"), "xchold": ("hold", "VSS"),
        "xmoff1": ("wake", "hold", "out1", "VSS"),
    }
    if set(found) != set(expected):
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise LayoutError(f"{path}: the drawing knows {len(expected)} devices; missing {missing}, unknown {extra}")
    for name, nets in expected.items():
        if found[name].nets != nets:
            raise LayoutError(f"{path}: {name} connects {' '.join(found[name].nets)}, the drawing wires {' '.join(nets)}")
    first, second = found["xmp1"], found["xmp2"]
    if (first.w, first.l, first.ng) != (second.w, second.l, second.ng) or first.ng % 4:
        raise LayoutError(f"{path}: the pair's crossed rows need xmp1 and xmp2 alike, each in units of two fingers "
                          "on both rows")
    if found["xmps"].ng % 2:
        raise LayoutError(f"{path}: xmps is drawn in two rows of half its fingers, so its ng must be even")
    for pair in (("xmpt", "xmps"), ("xmptc", "xmpsc")):
        unit, array = (found[name] for name in pair)
        if unit.finger != array.finger or unit.l != array.l:
            raise LayoutError(f"{path}: {pair[1]} is no array of {pair[0]}'s {unit.finger:g} by {unit.l:g} um fingers")
    return found


def fingers(drawing, x0, y0, device):
    """All of a device's fingers on one Activ."""
    return mos.fingers(drawing, x0, y0, device.finger, device.l, device.ng, device.model.endswith("pmos"))


def tag(drawing, row, gates, name):
    """Name the device on the GatPoly of each listed finger, for the gradient script."""
    for index in gates:
        x = row.gates[index]
        found = [polygon for polygon in drawing.cell.polygons
                 if (polygon.layer, polygon.datatype) == mos.LAYERS["GatPoly"]
                 and abs(sum(polygon.bounding_box()[i][0] for i in range(2)) / 2 - x) < 1e-6
                 and abs(polygon.bounding_box()[0][1] - (row.bottom - mos.ENDCAP)) < 1e-6
                 and abs(polygon.bounding_box()[1][1] - (row.top + mos.ENDCAP)) < 1e-6]
        if len(found) != 1:
            raise LayoutError(f"{name}: {len(found)} gate fingers at x {x:.3f}, not one")
        found[0].set_gds_property(UNIT_PROPERTY, name)


def taps(router, net, row, columns, y):
    """The listed columns run in Metal1 to the line at y, each with a via onto it."""
    for index in columns:
        x = row.columns[index]
        edge = row.bottom if y < row.bottom else row.top
        router.stub(net, x, edge, y)


def shorted_dummy(drawing, row, gate, column, side):
    """A dummy finger whose gate is tied to its outer column, so that all its terminals share one net."""
    x = row.gates[gate]
    bar = mos.gate_bar(drawing, row, [gate], side)
    column_x = row.columns[column]
    edge = row.top if side > 0 else row.bottom
    half = mos.GATE_BAR / 2
    drawing.rect("Metal1", (column_x - mos.COLUMN / 2, edge), (column_x + mos.COLUMN / 2, bar + side * half))
    drawing.rect("Metal1", (min(column_x - mos.COLUMN / 2, x - 0.15), bar - half),
                 (max(column_x + mos.COLUMN / 2, x + 0.15), bar + half))


def dummy_island(drawing, row, end, side):
    """A dummy finger of the row's size on its own Activ beyond one end, gate and both columns joined on its bar.

    A dummy sharing the row's end column would connect to that column's net with its gate on a rail, which LVS
    counts as a device of its own; on its own Activ all its terminals sit on the bar's net and LVS drops it."""
    length = (row.lengths[0 if end < 0 else -1]) if row.lengths else row.length
    width = mos.row_width(length, 1)
    x0 = row.left - ISLAND_GAP - width if end < 0 else row.right + ISLAND_GAP
    dummy = mos.fingers(drawing, x0, row.bottom, row.top - row.bottom, length, 1, row.pmos)
    bar = mos.gate_bar(drawing, dummy, [0], side)
    edge = dummy.top if side > 0 else dummy.bottom
    half = mos.GATE_BAR / 2
    for x in dummy.columns:
        drawing.rect("Metal1", (x - mos.COLUMN / 2, edge), (x + mos.COLUMN / 2, bar + side * half))
    drawing.rect("Metal1", (dummy.columns[0] - mos.COLUMN / 2, bar - half), (dummy.columns[1] + mos.COLUMN / 2, bar + half))
    return dummy, bar


def bridge_tie(drawing, x0, y0, y1):
    """A substrate tie column from the top of one strip at y0 to the bottom of another at y1, its Metal1 joined
    to theirs; its own contacts stay clear of the strips' contacts."""
    mos.column_tie(drawing, x0, y0, y1, True)
    inset = (mos.TIE - 0.6) / 2
    drawing.rect("Metal1", (x0 + inset, y0 - inset - 0.1), (x0 + mos.TIE - inset, y0 + 0.1))
    drawing.rect("Metal1", (x0 + inset, y1 - 0.1), (x0 + mos.TIE - inset, y1 + inset + 0.1))


def lines_from(edge, count, side):
    """Centres of `count` routing lines stacked away from an edge (side 1 up, -1 down)."""
    return [edge + side * (LINE_GAP + index * LINE_PITCH) for index in range(count)]


class Buffer:
    def __init__(self, found):
        self.devices = found
        self.drawing = mos.Drawing(NAME)
        self.router = Router(self.drawing)
        self.labels = {}

        # size the block on the pair's row and place every trunk over the dummies at its ends
        pair = found["xmp1"]
        self.island = mos.row_width(pair.l, 1) + ISLAND_GAP
        self.width = mos.row_width(pair.l, pair.ng) + 2 * self.island + 2 * LEFT
        self.centre = self.width / 2
        left = [TRUNK + index * LINE_PITCH for index in range(5)]
        right = [self.width - TRUNK - index * LINE_PITCH for index in range(7)]
        self.trunk = {"VDD_left": left[0], "out_s": left[1], "mirror_low": left[1], "mirror": left[3], "VOUT": left[4],
                      "VDD_right": right[0], "ENB": right[1], "out1": right[3], "wake": right[4], "tail": right[5],
                      "out1_low": right[5], "VBPC": right[6]}

    def label(self, net, point, layer):
        self.drawing.label(net, point, layer)
        self.labels[net] = point

    def lower(self):
        """Output device, zero and hold resistors, power-down switches, Miller capacitor."""
        d, r, found = self.drawing, self.router, self.devices
        y = 0.0
        mos.tie(d, 0.3, self.width - 0.3, y, True)
        self.bottom_strip = y + mos.TIE / 2
        self.label("VSS", (self.centre, self.bottom_strip), "Metal1.text")

        # draw the output device: sources down to the strip, drains up into the Miller capacitor's bottom plate
        row = fingers(d, 0.5, y + mos.TIE + TIE_GAP, found["xmn5"])
        for index in range(0, len(row.columns), 2):
            x = row.columns[index]
            d.rect("Metal1", (x - mos.COLUMN / 2, y + mos.TIE / 2), (x + mos.COLUMN / 2, row.bottom))
        self.n5_drains = [row.columns[index] for index in range(1, len(row.columns), 2)]
        self.feed_y = mos.gate_bar(d, row, range(len(row.gates)), 1)
        for index in range(1, len(row.gates), 4):
            r.via("out1", (row.gates[index], self.feed_y), "Metal1", "Metal2")
        tie_x = row.right + TIE_GAP
        self.tie_column = (tie_x, tie_x + mos.TIE)

        # keep a channel of three lines beneath the resistors
        channel = [y + mos.TIE + TIE_GAP + 0.3 + index * LINE_PITCH for index in range(3)]
        enb_y, hold_y, low_y = channel
        body_y = low_y + PAD / 2 + 0.18 + mos.RPPD_METAL[1]

        # split the hold resistor into straight units in series, both ends at the bottom; LVS adds them up
        hold = found["xrhold"]
        length = mos.snap(hold.l / HOLD_UNITS)
        if abs(length * HOLD_UNITS - hold.l) > 1e-6:
            raise LayoutError(f"xrhold: {hold.l:g} um does not split into {HOLD_UNITS} units on the grid")
        x = tie_x + mos.TIE + RESISTOR_MARGIN
        heads = []
        for index in range(HOLD_UNITS):
            heads.append(mos.rppd(d, x, body_y, hold.w, length))
            x += hold.w + RESISTOR_GAP
        for index in range(HOLD_UNITS - 1):
            end = 1 if index % 2 == 0 else 0
            (x0, y0), (x1, _) = heads[index][end], heads[index + 1][end]
            d.rect("Metal1", (x0 - hold.w / 2 + 0.02, y0 - 0.15), (x1 + hold.w / 2 - 0.02, y0 + 0.15))

        # split the zero resistor into two units joined at the bottom, its far end returning at the top
        zero = found["xrz"]
        half = mos.snap(zero.l / ZERO_UNITS)
        returning = mos.rppd(d, x, body_y, zero.w, half)
        plate = mos.rppd(d, x + zero.w + RESISTOR_GAP, body_y, zero.w, zero.l - half)
        d.rect("Metal1", (returning[0][0] - zero.w / 2 + 0.02, returning[0][1] - 0.15),
               (plate[0][0] + zero.w / 2 - 0.02, plate[0][1] + 0.15))
        self.return_foot = returning[1]
        self.zc_head = plate[1]
        self.resistor_top = body_y + length

        # lay the Miller capacitor over the output device and the resistors, its Metal5 from the block's corner
        cap = found["xcc"]
        mx, my = mos.MIM_METAL5, y - OXIDE_LOW + mos.MIM_METAL5
        mos.cmim(d, mx, my, cap.w, cap.l)
        self.miller_metal5 = (mx - mos.MIM_METAL5, my - mos.MIM_METAL5, mx + cap.w + mos.MIM_METAL5,
                              my + cap.l + mos.MIM_METAL5)
        for x in self.n5_drains:
            for level in (0.15, 0.4, 0.65, 0.9):
                r.via("VOUT", (x, row.bottom + level * (row.top - row.bottom)), "Metal1", "Metal5", lone=(0, 1))

        # join the zero resistor to the top plate: Metal2 out past the bottom plate, up to an island, TopVia1
        island = (self.miller_metal5[2] + mos.MIM_METAL5 + TOPVIA_METAL5 / 2 + ISLAND_CLEAR, self.zc_head[1])
        r.stub("zc", self.zc_head[0], self.zc_head[1], self.zc_head[1])
        r.hline("zc", island[1], self.zc_head[0], island[0])
        r.via("zc", island, "Metal2", "Metal5")
        self.topvia(island)
        d.rect("TopMetal1", (mx + cap.w - 1.0, island[1] - TOP_STRIP / 2),
               (island[0] + TOP_STRIP / 2, island[1] + TOP_STRIP / 2))

        # place the power-down switches right of the capacitor, near the bottom strip
        off2 = fingers(d, island[0] + 0.5, body_y, found["xmoff2"])
        wake2 = fingers(d, off2.right + 0.7, body_y, found["xmwake2"])
        off1 = fingers(d, wake2.right + 1.3, body_y, found["xmoff1"])
        for row_, index in ((off2, 0), (wake2, 0)):
            x = row_.columns[index]
            d.rect("Metal1", (x - mos.COLUMN / 2, y + mos.TIE / 2), (x + mos.COLUMN / 2, row_.bottom))
        taps(r, "VOUT", off2, [1], low_y)
        taps(r, "wake", wake2, [1], low_y)
        taps(r, "wake", off1, [0], low_y)
        taps(r, "out1", off1, [1], hold_y)
        enb_top = max(off2.top, wake2.top) + mos.GATE_BAR_GAP + mos.GATE_BAR + LINE_GAP
        hold_top = off1.top + mos.GATE_BAR_GAP + mos.GATE_BAR + LINE_GAP
        if hold_top - enb_top < LINE_PITCH:
            hold_top = enb_top + LINE_PITCH
        for row_, net, top in ((off2, "ENB", enb_top), (wake2, "ENB", enb_top), (off1, "hold", hold_top)):
            bar = mos.gate_bar(d, row_, [0], 1)
            r.stub(net, row_.gates[0], bar + mos.GATE_BAR / 2, top)
        self.switches = (off2, wake2, off1)

        # run the channel's lines and the switches' lines to their trunks
        drop = self.miller_metal5[2] - 0.4
        r.hline("VOUT", low_y, drop, off2.columns[1])
        r.via("VOUT", (drop, low_y), "Metal2", "Metal5")
        r.hline("wake", low_y, wake2.columns[1], self.trunk["wake"])
        r.via("wake", (self.trunk["wake"], low_y), "Metal2", "Metal3")
        r.hline("out1", hold_y, off1.columns[1], self.trunk["out1"])
        r.via("out1", (self.trunk["out1"], hold_y), "Metal2", "Metal3")
        enb_x, hold_x = heads[0][0][0], heads[-1][0][0]
        r.stub("ENB", enb_x, heads[0][0][1], enb_y)
        r.stub("hold", hold_x, heads[-1][0][1], hold_y)
        r.hline("ENB", enb_y, enb_x, self.trunk["ENB"])
        r.via("ENB", (self.trunk["ENB"], enb_y), "Metal2", "Metal3")
        r.hline("ENB", enb_top, off2.gates[0], self.trunk["ENB"])
        r.via("ENB", (self.trunk["ENB"], enb_top), "Metal2", "Metal3")
        self.label("ENB", (self.trunk["ENB"], enb_y), "Metal2.text")
        trunk = island[0] + HOLD_STEP
        r.hline("hold", hold_y, hold_x, trunk)
        r.via("hold", (trunk, hold_y), "Metal2", "Metal3")
        r.hline("hold", hold_top, trunk, off1.gates[0])
        r.via("hold", (trunk, hold_top), "Metal2", "Metal3")
        self.hold_island = (trunk, island[1] + HOLD_RISE)
        r.vline("hold", trunk, hold_y, self.hold_island[1])
        r.via("hold", self.hold_island, "Metal3", "Metal5", lone=(0, 1))
        self.topvia(self.hold_island)

        # feed out1 to the output device's gate
        r.hline("out1", self.feed_y, row.gates[0], self.trunk["out1"])
        r.via("out1", (self.trunk["out1"], self.feed_y), "Metal2", "Metal3")
        self.channel = channel
        self.switches_top = hold_top
        self.lower_top = max(self.feed_y + mos.GATE_BAR / 2, self.resistor_top + mos.RPPD_END,
                             self.miller_metal5[3] - mos.MIM_METAL5)

    def topvia(self, point):
        self.drawing.box("TopVia1", point, (TOPVIA, TOPVIA))
        self.drawing.box("Metal5", point, (TOPVIA_METAL5, TOPVIA_METAL5))
        self.drawing.box("TopMetal1", point, (TOP_STRIP, TOP_STRIP))

    def load(self):
        """Mirror load: two crossed rows sharing one gate bar, and the hold capacitor over them."""
        d, r, found = self.drawing, self.router, self.devices
        y = self.lower_top + TIE_GAP
        mos.tie(d, 0.3, self.width - 0.3, y, True)
        self.p1 = y + mos.TIE / 2
        bridge_tie(d, self.tie_column[0], mos.TIE, y)

        # give each row one finger of every load device, each at its own device's length
        order_a = ("xmn1b", "xmn1a", "xmn2a", "xmn2b")
        order_b = tuple(reversed(order_a))
        load = [found[name] for name in order_a]
        if any(device.ng != 2 or device.finger != load[0].finger for device in load):
            raise LayoutError("the load's crossed rows need every load device as two fingers of one width")
        lengths_a = [device.l for device in load]
        lengths_b = list(reversed(lengths_a))
        count = len(order_a)
        width = 2 * mos.COLUMN_TO_EDGE + sum(mos.pitch(length) for length in lengths_a)
        x0 = mos.snap(self.centre - width / 2)
        below = lines_from(y + mos.TIE - 0.09 + 0.18 - LINE_GAP + PAD / 2, 4, 1)
        self.load_lines_a = dict(zip(("out1_low", "mirror_low", "out1", "mirror"), below))
        row_a = mos.fingers_of(d, x0, below[-1] + LINE_GAP, load[0].finger, lengths_a, False)
        row_b = mos.fingers_of(d, x0, row_a.top + 2 * (mos.GATE_BAR_GAP + mos.GATE_BAR / 2), load[0].finger,
                               lengths_b, False)
        above = lines_from(row_b.top, 4, 1)
        self.load_lines_b = dict(zip(("mirror", "out1", "mirror_low", "out1_low"), above))
        top_tie = above[-1] + PAD / 2 + 0.18 + 0.09
        mos.tie(d, 0.3, self.width - 0.3, top_tie, True)
        self.p2 = top_tie + mos.TIE / 2
        island = mos.row_width(max(lengths_a), 1) + ISLAND_GAP
        for x in (x0 - island - 1.0 - mos.TIE, row_a.right + island + 1.0):
            bridge_tie(d, x, y + mos.TIE, top_tie)

        # name the fingers: row A is the mirror side then the output side, row B the other way round
        nets_a = ["mirror", "mirror_low", "VSS", "out1_low", "out1"]
        nets_b = ["out1", "out1_low", "VSS", "mirror_low", "mirror"]
        for row, order in ((row_a, order_a), (row_b, order_b)):
            for index, name in enumerate(order):
                tag(d, row, [index], name)
        for row, nets, lines in ((row_a, nets_a, self.load_lines_a), (row_b, nets_b, self.load_lines_b)):
            for index, net in enumerate(nets):
                if net == "VSS":
                    x = row.columns[index]
                    strap_y = self.p1 if row is row_a else self.p2
                    d.rect("Metal1", (x - mos.COLUMN / 2, min(strap_y, row.bottom)),
                           (x + mos.COLUMN / 2, max(strap_y, row.top)))
                else:
                    taps(r, net, row, [index], lines[net])

        # join both rows on one gate bar, out along the channel to the mirror trunk
        bar = mos.gate_bar(d, row_a, range(count), 1)
        if abs(mos.gate_bar(d, row_b, range(count), -1) - bar) > 1e-6:
            raise LayoutError("the load rows' gate bars do not meet")
        r.via("mirror", (row_a.gates[1], bar), "Metal1", "Metal2")
        r.hline("mirror", bar, self.trunk["mirror"], row_a.gates[1])
        r.via("mirror", (self.trunk["mirror"], bar), "Metal2", "Metal3")

        # tie the dummies on their own Activ to the strip beyond their row
        for row, side, strap_y in ((row_a, 1, self.p1), (row_b, -1, self.p2)):
            for end in (-1, 1):
                dummy, _ = dummy_island(d, row, end, side)
                x = dummy.columns[0 if end < 0 else 1]
                d.rect("Metal1", (x - mos.COLUMN / 2, min(strap_y, dummy.bottom)),
                       (x + mos.COLUMN / 2, max(strap_y, dummy.top)))

        # run the lines out to their trunks
        riser = self.return_foot[0]
        for lines, row, nets in ((self.load_lines_a, row_a, nets_a), (self.load_lines_b, row_b, nets_b)):
            for net, line_y in lines.items():
                xs = [row.columns[i] for i, n in enumerate(nets) if n == net] + [self.trunk[net]]
                if lines is self.load_lines_a and net in ("mirror", "out1"):
                    xs.append(riser)
                r.hline(net, line_y, min(xs), max(xs))
                r.via(net, (self.trunk[net], line_y), "Metal2", "Metal3")
        for net in ("mirror_low", "out1_low"):
            r.vline(net, self.trunk[net], self.load_lines_a[net], self.load_lines_b[net])
        r.vline("mirror", self.trunk["mirror"], self.load_lines_a["mirror"], self.load_lines_b["mirror"])
        r.vline("out1", self.trunk["out1"], self.channel[1], self.load_lines_b["out1"])

        # return the zero resistor's far end on one riser to the line of the net that MILLER_RETURN names
        end = self.load_lines_a[MILLER_RETURN]
        r.via(MILLER_RETURN, self.return_foot, "Metal1", "Metal3", lone=(0, 1))
        r.vline(MILLER_RETURN, riser, self.return_foot[1], end)
        r.via(MILLER_RETURN, (riser, end), "Metal2", "Metal3")

        # lay the hold capacitor over the load, its bottom plate down to the upper strip
        hold = self.devices["xchold"]
        hx = self.width - mos.MIM_METAL5 - hold.w
        hy = self.miller_metal5[3] + mos.MIM_METAL5 + 0.1 + mos.MIM_METAL5
        mos.cmim(d, hx, hy, hold.w, hold.l)
        r.via("VSS", (hx + HOLD_STEP, self.p2), "Metal1", "Metal5")
        island = self.hold_island
        d.rect("TopMetal1", (island[0] - TOP_STRIP / 2, island[1] - TOP_STRIP / 2),
               (island[0] + TOP_STRIP / 2, hy + 1.0))

        self.load_top = top_tie + mos.TIE

    def upper(self):
        """PMOS: the well, the pair's rows and the source arrays."""
        d, r, found = self.drawing, self.router, self.devices
        well_bottom = self.load_top + WELL_SPACE
        y = well_bottom + WELL_TIE
        mos.tie(d, WELL_TIE, self.width - WELL_TIE, y, False)
        self.ntap_low = y + mos.TIE / 2

        # stack the pair's rows, row 2 below row 1, their gate bars facing across the input lines
        pair = found["xmp1"]
        count = pair.ng
        unit = count // 4
        x0 = LEFT + self.island
        below = lines_from(y + mos.TIE - 0.09 + 0.18 - LINE_GAP + PAD / 2, 3, 1)
        lines_2 = dict(zip(("out1", "mirror", "tail"), below))
        row_2 = mos.fingers(d, x0, below[-1] + LINE_GAP, pair.finger, pair.l, count, True)
        bar_2 = row_2.top + mos.GATE_BAR_GAP + mos.GATE_BAR / 2
        inputs = {"INN": bar_2 + LINE_PITCH, "INP": bar_2 + 2 * LINE_PITCH}
        bar_1 = bar_2 + 3 * LINE_PITCH
        row_1 = mos.fingers(d, x0, bar_1 + mos.GATE_BAR / 2 + mos.GATE_BAR_GAP, pair.finger, pair.l, count, True)
        lines_1 = dict(zip(("tail", "mirror", "out1"), lines_from(row_1.top, 3, 1)))

        # split each device into units of two fingers: ABBA in row 1, BAAB in row 2
        outer = list(range(unit)) + list(range(count - unit, count))
        inner = list(range(unit, count - unit))
        for row, lines, side, (inn, inp) in ((row_1, lines_1, -1, (outer, inner)), (row_2, lines_2, 1, (inner, outer))):
            tag(d, row, inn, "xmp1")
            tag(d, row, inp, "xmp2")
            drains = {"mirror": [], "out1": []}
            for index in range(1, count, 2):
                drains["mirror" if index in inn else "out1"].append(index)
            taps(r, "tail", row, range(0, count + 1, 2), lines["tail"])
            for net, columns in drains.items():
                taps(r, net, row, columns, lines[net])
            r.hline("tail", lines["tail"], row.columns[0], self.trunk["tail"])
            r.via("tail", (self.trunk["tail"], lines["tail"]), "Metal2", "Metal3")
            for net in ("mirror", "out1"):
                xs = [row.columns[i] for i in drains[net]] + [self.trunk[net]]
                r.hline(net, lines[net], min(xs), max(xs))
                r.via(net, (self.trunk[net], lines[net]), "Metal2", "Metal3")

            # bar each run of one device's units and drop a stub onto its input line; the two rows' stubs cross
            # the input lines at different fingers
            runs = []
            for index in range(count):
                net = "INN" if index in inn else "INP"
                if runs and runs[-1][0] == net:
                    runs[-1][1].append(index)
                else:
                    runs.append((net, [index]))
            for number, (net, gates) in enumerate(runs):
                if number == 0:
                    pick = gates[0] if side < 0 else gates[-1]
                elif number == len(runs) - 1:
                    pick = gates[-1] if side < 0 else gates[0]
                else:
                    pick = gates[len(gates) // 2 - (1 if side < 0 else 0)]
                bar = mos.gate_bar(d, row, gates, side)
                r.stub(net, row.gates[pick], bar, inputs[net])

            # tie the dummies on their own Activ to VDD through the trunks above them
            for end, key in ((-1, "VDD_left"), (1, "VDD_right")):
                dummy, bar = dummy_island(d, row, end, side)
                if not dummy.columns[0] < self.trunk[key] < dummy.columns[1]:
                    raise LayoutError(f"trunk {key} misses the pair's dummy at its end")
                r.via("VDD", (self.trunk[key], bar), "Metal1", "Metal3")
        for net, line_y in inputs.items():
            r.hline(net, line_y, row_1.gates[0], row_1.gates[-1])
            self.label(net, (self.centre, line_y), "Metal2.text")

        # add a well tie between the pair and the source rows, so that every P+ area lies within 20 um of one (LU.a)
        middle_tie = lines_1["out1"] + PAD / 2 + 0.18 - 0.09
        mos.tie(d, WELL_TIE, self.width - WELL_TIE, middle_tie, False)
        self.ntap_middle = middle_tie + mos.TIE / 2

        # run the pair's drains down to the load
        for net in ("mirror", "out1"):
            r.vline(net, self.trunk[net], self.load_lines_a[net], lines_1[net])

        # place S3, the second-stage cascodes with their bar down onto the VBPC line, and the wake switch
        cascode = found["xmpsc"]
        gate_lines = lines_from(middle_tie + mos.TIE - 0.09 + 0.18 - LINE_GAP + PAD / 2, 2, 1)
        enb_y, vbpc_y = gate_lines
        s3_bar = vbpc_y + LINE_PITCH
        s3 = mos.fingers(d, LEFT, s3_bar + mos.GATE_BAR / 2 + mos.GATE_BAR_GAP, cascode.finger, cascode.l,
                         cascode.ng + 2, True)
        wake1 = fingers(d, self.width - 9.8, s3.bottom, found["xmwake1"])
        shared = lines_from(s3.top, 4, 1)
        vout_y, out_s3_y, out_s_y, vdd_y = shared

        # place S2 (half the stage sources and the tail cascodes, bar up) and S1 (the other half and the tail source)
        source = found["xmps"]
        tail = found["xmpt"]
        tail_cascode = found["xmptc"]
        half = source.ng // 2
        s2_y = vdd_y + LINE_GAP
        s2 = mos.fingers(d, LEFT, s2_y, source.finger, source.l, half + 2, True)
        island_x = s3.right + 0.7
        s2c = mos.fingers(d, island_x, s2_y, tail_cascode.finger, tail_cascode.l, tail_cascode.ng + 2, True)
        s2_bar = s2.top + mos.GATE_BAR_GAP + mos.GATE_BAR / 2
        channel = {"VBPC": s2_bar + LINE_PITCH, "VBP": s2_bar + 2 * LINE_PITCH}
        s1_bar = s2_bar + 3 * LINE_PITCH
        s1_y = s1_bar + mos.GATE_BAR / 2 + mos.GATE_BAR_GAP
        s1 = mos.fingers(d, LEFT, s1_y, source.finger, source.l, half + 2, True)
        s1t = mos.fingers(d, island_x, s1_y, tail.finger, tail.l, tail.ng + 2, True)
        s1_line = s1.top + LINE_GAP
        top_tie = s1_line + PAD / 2 + 0.18 + 0.09
        mos.tie(d, WELL_TIE, self.width - WELL_TIE, top_tie, False)
        self.ntap_high = top_tie + mos.TIE / 2
        self.label("VDD", (self.centre, self.ntap_high), "Metal1.text")
        self.well = (0.0, well_bottom, self.width, top_tie + mos.TIE + WELL_TIE)

        # wire S3: out_s at odd columns and both ends, VOUT at even ones
        last = len(s3.columns) - 1
        out_s = [0, last] + list(range(1, last, 2))
        taps(r, "out_s", s3, out_s, out_s3_y)
        taps(r, "VOUT", s3, list(range(2, last, 2)), vout_y)
        for gate, column in ((0, 0), (len(s3.gates) - 1, last)):
            shorted_dummy(d, s3, gate, column, -1)
        bar = mos.gate_bar(d, s3, range(1, len(s3.gates) - 1), -1)
        middle = len(s3.gates) // 2
        r.stub("VBPC", s3.gates[middle], bar, vbpc_y)
        r.hline("VBPC", vbpc_y, s3.gates[middle], self.trunk["VBPC"])
        r.via("VBPC", (self.trunk["VBPC"], vbpc_y), "Metal2", "Metal3")

        # wire the wake switch: source to VDD, drain to wake, gate on ENB
        taps(r, "VDD", wake1, [0], vdd_y)
        taps(r, "wake", wake1, [1], vout_y)
        bar = mos.gate_bar(d, wake1, [0], -1)
        r.stub("ENB", wake1.gates[0], bar, enb_y)
        r.hline("ENB", enb_y, wake1.gates[0], self.trunk["ENB"])
        r.via("ENB", (self.trunk["ENB"], enb_y), "Metal2", "Metal3")
        r.hline("VDD", vdd_y, wake1.columns[0], self.trunk["VDD_right"])
        r.via("VDD", (self.trunk["VDD_right"], vdd_y), "Metal2", "Metal3")
        r.hline("wake", vout_y, wake1.columns[1], self.trunk["wake"])
        r.via("wake", (self.trunk["wake"], vout_y), "Metal2", "Metal3")

        # wire S2: VDD and out_s for the stage, tail_s and tail for the tail cascodes
        last = len(s2.columns) - 1
        taps(r, "VDD", s2, [0, last] + list(range(1, last, 2)), vdd_y)
        taps(r, "out_s", s2, list(range(2, last, 2)), out_s_y)
        for gate, column in ((0, 0), (len(s2.gates) - 1, last)):
            shorted_dummy(d, s2, gate, column, 1)
        tag(d, s2, [], "xmps")
        last_c = len(s2c.columns) - 1
        taps(r, "tail_s", s2c, [0, 1, 3], vdd_y)
        taps(r, "tail", s2c, [2, 4, last_c], out_s_y)
        shorted_dummy(d, s2c, 0, 0, 1)
        shorted_dummy(d, s2c, len(s2c.gates) - 1, last_c, 1)

        # wire S1: VDD straight up to the top tie, out_s and tail_s onto the line above it
        last = len(s1.columns) - 1
        for row, vdd in ((s1, [0, last] + list(range(1, last, 2))), (s1t, [0, 1, 3])):
            for index in vdd:
                x = row.columns[index]
                d.rect("Metal1", (x - mos.COLUMN / 2, row.top), (x + mos.COLUMN / 2, top_tie + mos.TIE / 2))
        taps(r, "out_s", s1, list(range(2, last, 2)), s1_line)
        last_t = len(s1t.columns) - 1
        taps(r, "tail_s", s1t, [2, 4, last_t], s1_line)
        for row, last_column in ((s1, last), (s1t, last_t)):
            shorted_dummy(d, row, 0, 0, -1)
            shorted_dummy(d, row, len(row.gates) - 1, last_column, -1)

        # drop the VBP and VBPC bars of S1 and S2 onto the channel between them
        s2_stage_bar = mos.gate_bar(d, s2, range(1, len(s2.gates) - 1), 1)
        s1_stage_bar = mos.gate_bar(d, s1, range(1, len(s1.gates) - 1), -1)
        s2c_bar = mos.gate_bar(d, s2c, range(1, len(s2c.gates) - 1), 1)
        s1t_bar = mos.gate_bar(d, s1t, range(1, len(s1t.gates) - 1), -1)
        stage_x = s2.gates[len(s2.gates) // 2]
        r.stub("VBP", stage_x, s2_stage_bar, channel["VBP"])
        r.stub("VBP", stage_x, s1_stage_bar, channel["VBP"])
        r.stub("VBP", s1t.gates[2], s1t_bar, channel["VBP"])
        r.stub("VBPC", s2c.gates[2], s2c_bar, channel["VBPC"])
        r.hline("VBP", channel["VBP"], stage_x, s1t.gates[2])
        r.hline("VBPC", channel["VBPC"], s2c.gates[2], self.trunk["VBPC"])
        r.via("VBPC", (self.trunk["VBPC"], channel["VBPC"]), "Metal2", "Metal3")
        r.vline("VBPC", self.trunk["VBPC"], vbpc_y, channel["VBPC"])
        self.label("VBP", (stage_x, channel["VBP"]), "Metal2.text")
        self.label("VBPC", (s2c.gates[2], channel["VBPC"]), "Metal2.text")

        # run the lines shared by S2 and S3, then the trunks that join the rows
        r.hline("VDD", vdd_y, s2.columns[0], s2.columns[-1])
        r.via("VDD", (self.trunk["VDD_left"], vdd_y), "Metal2", "Metal3")
        ts_trunk = mos.snap((s2c.columns[-2] + s2c.columns[-1]) / 2)
        r.hline("tail_s", vdd_y, s2c.columns[0], ts_trunk)
        r.via("tail_s", (ts_trunk, vdd_y), "Metal2", "Metal3")
        r.hline("tail_s", s1_line, s1t.columns[2], s1t.columns[-1])
        r.via("tail_s", (ts_trunk, s1_line), "Metal2", "Metal3")
        r.vline("tail_s", ts_trunk, vdd_y, s1_line)
        r.hline("out_s", out_s3_y, s3.columns[0], s3.columns[-1])
        r.via("out_s", (self.trunk["out_s"], out_s3_y), "Metal2", "Metal3")
        r.hline("out_s", out_s_y, self.trunk["out_s"], s2.columns[-3])
        r.via("out_s", (self.trunk["out_s"], out_s_y), "Metal2", "Metal3")
        r.hline("out_s", s1_line, self.trunk["out_s"], s1.columns[-3])
        r.via("out_s", (self.trunk["out_s"], s1_line), "Metal2", "Metal3")
        r.vline("out_s", self.trunk["out_s"], out_s3_y, s1_line)
        r.hline("tail", out_s_y, s2c.columns[2], self.trunk["tail"])
        r.via("tail", (self.trunk["tail"], out_s_y), "Metal2", "Metal3")
        r.vline("tail", self.trunk["tail"], lines_2["tail"], out_s_y)
        r.hline("VOUT", vout_y, s3.columns[2], s3.columns[-3])
        r.via("VOUT", (self.trunk["VOUT"], vout_y), "Metal2", "Metal3")
        drop = self.miller_metal5[3] - 0.5
        r.vline("VOUT", self.trunk["VOUT"], drop, vout_y)
        r.via("VOUT", (self.trunk["VOUT"], drop), "Metal3", "Metal5", lone=(0, 1))
        self.label("VOUT", (self.trunk["VOUT"], (drop + vout_y) / 2), "Metal3.text")
        r.vline("wake", self.trunk["wake"], self.channel[2], vout_y)
        r.vline("ENB", self.trunk["ENB"], self.channel[0], enb_y)

        # run the VDD trunks from tie to tie, past the pair's dummy bars
        for key in ("VDD_left", "VDD_right"):
            x = self.trunk[key]
            r.vline("VDD", x, self.ntap_low, self.ntap_high)
            for point in ((x, self.ntap_low), (x, self.ntap_middle), (x, self.ntap_high)):
                r.via("VDD", point, "Metal1", "Metal3")

    def finish(self):
        d = self.drawing
        x0, y0, x1, y1 = self.well
        d.rect("NWell", (x0, y0), (x1, y1))

        # cover every MOS and tie with thick oxide, clear of the resistors
        low = -OXIDE_LOW
        middle = self.lower_top + 0.2
        d.rect("ThickGateOx", (0.0, middle), (self.width, y1))
        d.rect("ThickGateOx", (0.0, low), (self.tie_column[1] + 0.6, middle))
        d.rect("ThickGateOx", (0.0, low), (self.width, mos.TIE + OXIDE))
        off2, wake2, off1 = self.switches
        d.rect("ThickGateOx", (off2.left - 0.6, low), (off1.right + 0.6, self.switches_top + 0.6))

        # move the origin to the bounding box's corner
        (bx0, by0), _ = d.cell.bounding_box()
        dx, dy = -mos.snap(bx0), -mos.snap(by0)
        for polygon in d.cell.polygons:
            polygon.translate(dx, dy)
        for label in d.cell.labels:
            label.origin = (label.origin[0] + dx, label.origin[1] + dy)
        self.labels = {net: (x + dx, y + dy) for net, (x, y) in self.labels.items()}
        missing = set(PORTS) - set(self.labels)
        if missing:
            raise LayoutError(f"ports without a label: {', '.join(sorted(missing))}")


def draw(found=None):
    """The buffer's library, from its netlist's devices."""
    block = Buffer(devices() if found is None else found)
    block.lower()
    block.load()
    block.upper()
    block.finish()
    return block


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the unity-gain buffer")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--output", type=pathlib.Path, default=TARGET)
    options = parser.parse_args(argv)

    try:
        block = draw(devices(options.netlist))
    except LayoutError as error:
        print(f"buffer: error: {error}", file=sys.stderr)
        return 1
    cell = block.drawing.cell
    (x0, y0), (x1, y1) = cell.bounding_box()
    units = sum(1 for polygon in cell.polygons if polygon.get_gds_property(UNIT_PROPERTY))
    print(f"buffer: {units} named gate fingers in the pair and the load, Miller return on {MILLER_RETURN}")
    print(f"buffer: {x1 - x0:.2f} x {y1 - y0:.2f} um outline, {(x1 - x0) * (y1 - y0):.0f} um2")
    options.output.parent.mkdir(parents=True, exist_ok=True)
    block.drawing.library.write_gds(options.output)
    print(f"buffer: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
