"""Drawn switch tree"""

import argparse
import pathlib
import sys
from dataclasses import dataclass, field

import gdstk

from circuits import generate_tree
from layout import ladder

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "build" / "gds" / "tree.gds"

LEVELS = generate_tree.LEVELS
TAPS = generate_tree.TAPS
GROUP_LEVELS = 3            # levels 0 to 2 sit beside the array, one 8-input group a half string
GROUP = 2 ** GROUP_LEVELS
ROWS = ladder.SECTIONS      # array rows, one group a side a row

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "Metal5.text": (67, 25), "ThickGateOx": (44, 0),
}

# unit switch, nmosHV w 1 l 0.45 ng 1 as the kit's PCell draws it, about its gate centre
UNIT_W = generate_tree.SWITCH_W_UM
UNIT_L = generate_tree.SWITCH_L_UM
ACTIV = (0.565, 0.5)
POLY = (0.225, 0.68)
COLUMN = (0.335, 0.495)
CONT = 0.16
CONT_BOTTOMS = (-0.43, -0.08, 0.27)
OXIDE = (0.835, 1.02)
COLUMN_X = (COLUMN[0] + COLUMN[1]) / 2

# pitches along a row
SHARED_PAIR = 2 * COLUMN_X * 2           # source to source of two units sharing a drain
PAIR_PITCH = SHARED_PAIR + 0.51          # Activ 0.21 apart
SPLIT = 2 * COLUMN_X + 0.51 + 2 * COLUMN_X  # least source to source of two units with their own drains
DUMMY_GAP = 2 * ACTIV[0] + 0.21

# rows, about the device centre of each row (um)
ROW_PITCH = 4.0
LINE_Y = (1.0, 1.6)                      # the even input's line, then the odd input's
LINE_WIDTH = 0.3
STRAP_Y = -0.9
STRAP_WIDTH = 0.3
GATE_PAD = 0.32
VIA = 0.19
VIA_PAD = 0.29
VIA_PAD_LONG = 0.5                       # pads of 0.145 um2 on Metal2 to Metal5
WIRE = 0.2
M1_VIA_PAD = (0.21, 0.29)
TIE_WIDTH = 0.78
TIE_GAP = 1.0                            # tie Activ to the nearest line or strap
OXIDE_MARGIN = OXIDE[1] - ACTIV[1]

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# groups of eight taps, as the array's rows hold them


def side_groups():
    """Group index of each physical row on each side, bottom row first; string k's half on the right lies in row 15 - k."""
    sides = {"left": [None] * ROWS, "right": [None] * ROWS}
    for section in range(ROWS):
        for side in ("left", "right"):
            row = section if side == "left" else ROWS - 1 - section
            first = int(ladder.fine_taps(section, side)[0][1:])
            sides[side][row] = first // GROUP
    return sides


# local frame: rows run along x, inputs at the top, each level one row lower


@dataclass
class Frame:
    origin: tuple
    turn: int                      # quarter turns, +1 anticlockwise

    def point(self, x, y):
        for _ in range(self.turn % 4):
            x, y = -y, x
        return (snap(self.origin[0] + x), snap(self.origin[1] + y))

    @property
    def rotation(self):
        return self.turn * 1.5707963267948966


@dataclass
class Pair:
    level: int
    index: int
    sources: tuple                 # local x of the even and the odd input
    nets: tuple                    # the even and the odd input's net
    shared: bool

    @property
    def output(self):
        return generate_tree.node(self.level, self.index)

    @property
    def out_x(self):
        return self.sources[0] + 2 * COLUMN_X if self.shared else sum(self.sources) / 2


@dataclass
class Block:
    name: str
    frame: Frame
    levels: range
    pairs: list = field(default_factory=list)
    inputs: dict = field(default_factory=dict)       # net: local x of its pin at the top edge
    feeds: dict = field(default_factory=dict)        # net: local x of a source fed from Metal5
    span: tuple = (0.0, 0.0)

    def row_y(self, level):
        return -(level - self.levels.start) * ROW_PITCH

    @property
    def top(self):
        return LINE_Y[1] + LINE_WIDTH / 2 + TIE_GAP + TIE_WIDTH

    @property
    def bottom(self):
        return self.row_y(self.levels.stop - 1) + STRAP_Y - STRAP_WIDTH / 2 - TIE_GAP - TIE_WIDTH

    def line_y(self, level, odd):
        return self.row_y(level) + LINE_Y[odd]

    def outputs(self):
        return {pair.output: pair.out_x for pair in self.pairs if pair.level == self.levels.stop - 1}


def net(level, index):
    """The net of input `index` of level `level`."""
    return f"T{index}" if level == 0 else generate_tree.node(level - 1, index)


def build_block(name, frame, groups, levels):
    """An H-tree of rows: each pair's sources sit under its two inputs, its output halfway between them.

    The groups of eight taps are laid side by side along x in the order given. A pair whose second
    input comes from outside the block (the other side's group) gets that source beside the first,
    fed from Metal5."""
    block = Block(name, frame, levels)
    outputs = {}
    x = 0.0
    for group in groups:
        for index in range(group * GROUP // 2, (group + 1) * GROUP // 2):
            sources = (x, x + SHARED_PAIR)
            pair = Pair(0, index, sources, (net(0, 2 * index), net(0, 2 * index + 1)), True)
            block.inputs.update(zip(pair.nets, sources))
            block.pairs.append(pair)
            outputs[(0, index)] = pair.out_x
            x += PAIR_PITCH
    for level in levels[1:]:
        for index in sorted({index // 2 for (done, index) in outputs if done == level - 1}):
            children = [outputs.get((level - 1, 2 * index + odd)) for odd in (0, 1)]
            nets = (net(level, 2 * index), net(level, 2 * index + 1))
            if None in children:
                known = children[0] if children[0] is not None else children[1]
                missing = children.index(None)
                children[missing] = known + SPLIT
                block.feeds[nets[missing]] = known + SPLIT
            pair = Pair(level, index, tuple(children), nets, False)
            block.pairs.append(pair)
            outputs[(level, index)] = pair.out_x
    xs = [x for pair in block.pairs for x in pair.sources]
    block.span = (min(xs) - 2 * COLUMN_X - DUMMY_GAP - 1.5, max(xs) + 2 * COLUMN_X + DUMMY_GAP + 1.5)
    return block


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("tree", unit=1e-6, precision=1e-9)
        self.unit = self.library.new_cell("tree_unit")
        self.top = self.library.new_cell("tree")
        self.draw_unit()

    def draw_unit(self):
        cell = self.unit
        cell.add(gdstk.rectangle((-ACTIV[0], -ACTIV[1]), ACTIV, **self.spec("Activ")))
        cell.add(gdstk.rectangle((-POLY[0], -POLY[1]), POLY, **self.spec("GatPoly")))
        cell.add(gdstk.rectangle((-OXIDE[0], -OXIDE[1]), OXIDE, **self.spec("ThickGateOx")))
        for sign in (-1, 1):
            x0, x1 = sorted((sign * COLUMN[0], sign * COLUMN[1]))
            cell.add(gdstk.rectangle((x0, -ACTIV[1]), (x1, ACTIV[1]), **self.spec("Metal1")))
            for bottom in CONT_BOTTOMS:
                x = sign * COLUMN_X - CONT / 2
                cell.add(gdstk.rectangle((x, bottom), (x + CONT, bottom + CONT), **self.spec("Cont")))

    @staticmethod
    def spec(layer):
        number, datatype = LAYERS[layer]
        return {"layer": number, "datatype": datatype}

    def rect(self, frame, layer, p0, p1):
        a, b = frame.point(*p0), frame.point(*p1)
        self.top.add(gdstk.rectangle((min(a[0], b[0]), min(a[1], b[1])), (max(a[0], b[0]), max(a[1], b[1])),
                                     **self.spec(layer)))

    def box(self, frame, layer, centre, size):
        (x, y), (w, h) = centre, size
        self.rect(frame, layer, (x - w / 2, y - h / 2), (x + w / 2, y + h / 2))

    def label(self, text, point, layer):
        number, datatype = LAYERS[layer]
        self.top.add(gdstk.Label(text, point, layer=number, texttype=datatype))

    def place_unit(self, frame, x, y, mirrored):
        turn = frame.turn + (2 if mirrored else 0)
        self.top.add(gdstk.Reference(self.unit, frame.point(x, y), rotation=turn * 1.5707963267948966))

    # connections
    def stack(self, frame, x, y, top="Metal3", m1_pad=True):
        """Vias from Metal1 up to the named metal at one point."""
        metals = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
        vias = ("Via1", "Via2", "Via3", "Via4")
        if m1_pad:
            self.box(frame, "Metal1", (x, y), M1_VIA_PAD)
        for index in range(metals.index(top)):
            self.box(frame, vias[index], (x, y), (VIA, VIA))
            self.box(frame, metals[index + 1], (x, y), (VIA_PAD, VIA_PAD_LONG))

    def wire(self, frame, layer, start, end, width=WIRE):
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        self.rect(frame, layer, (min(x0, x1) - half, min(y0, y1) - half), (max(x0, x1) + half, max(y0, y1) + half))


def draw_gate(drawing, frame, x_gate, y_row, line):
    """Poly from the gate up to its line, a contact and a via onto the line."""
    y_pad = y_row + LINE_Y[line]
    drawing.rect(frame, "GatPoly", (x_gate - POLY[0], y_row + ACTIV[1]), (x_gate + POLY[0], y_pad + 0.15))
    drawing.box(frame, "Cont", (x_gate, y_pad), (CONT, CONT))
    drawing.box(frame, "Metal1", (x_gate, y_pad), (GATE_PAD, GATE_PAD))
    drawing.box(frame, "Via1", (x_gate, y_pad), (VIA, VIA))


def draw_dummy(drawing, frame, x, y_row):
    """A unit with source, drain and gate on VSS, closing a row."""
    drawing.place_unit(frame, x, y_row, False)
    y_bar = y_row + STRAP_Y
    drawing.rect(frame, "GatPoly", (x - POLY[0], y_bar - 0.15), (x + POLY[0], y_row - ACTIV[1]))
    drawing.box(frame, "Cont", (x, y_bar), (CONT, CONT))
    for sign in (-1, 1):
        drawing.rect(frame, "Metal1", (x + sign * COLUMN_X - 0.08, y_bar), (x + sign * COLUMN_X + 0.08, y_row))
    drawing.rect(frame, "Metal1", (x - COLUMN_X - 0.08, y_bar - STRAP_WIDTH / 2),
                 (x + COLUMN_X + 0.08, y_bar + STRAP_WIDTH / 2))


def draw_block(drawing, block, lines):
    """Units, gates, straps and joins of one block in its own frame; lines collects each gate line's ends."""
    frame = block.frame
    x_lo, x_hi = block.span
    rows = {}
    for pair in block.pairs:
        rows.setdefault(pair.level, []).append(pair)

    for level, pairs in rows.items():
        y = block.row_y(level)
        xs = []
        for pair in pairs:
            even_x, odd_x = pair.sources
            for source, odd in ((even_x, 0), (odd_x, 1)):
                other = odd_x if odd == 0 else even_x
                inward = 1 if other > source else -1
                gate = source + inward * COLUMN_X
                drawing.place_unit(frame, gate, y, inward < 0)
                draw_gate(drawing, frame, gate, y, odd)
                drawing.stack(frame, source, y)
                xs.append(source)
            if pair.shared:
                drawing.stack(frame, pair.out_x, y)
            else:
                drains = sorted(source + (1 if source < pair.out_x else -1) * 2 * COLUMN_X for source in pair.sources)
                for drain in drains:
                    drawing.rect(frame, "Metal1", (drain - 0.08, y + STRAP_Y), (drain + 0.08, y - ACTIV[1]))
                drawing.rect(frame, "Metal1", (drains[0] - 0.08, y + STRAP_Y - STRAP_WIDTH / 2),
                             (drains[1] + 0.08, y + STRAP_Y + STRAP_WIDTH / 2))
                drawing.stack(frame, pair.out_x, y + STRAP_Y, m1_pad=False)

        # dummies, tied to the end strips, and the row's oxide
        first, last = min(xs) + COLUMN_X - DUMMY_GAP, max(xs) - COLUMN_X + DUMMY_GAP
        for x in (first, last):
            draw_dummy(drawing, frame, x, y)
        drawing.rect(frame, "ThickGateOx", (first - OXIDE[0], y - OXIDE[1]), (last + OXIDE[0], y + OXIDE[1]))
        bar = (y + STRAP_Y - STRAP_WIDTH / 2, y + STRAP_Y + STRAP_WIDTH / 2)
        drawing.rect(frame, "Metal1", (x_lo, bar[0]), (first, bar[1]))
        drawing.rect(frame, "Metal1", (last, bar[0]), (x_hi, bar[1]))

        # gate lines along the whole block
        for odd in (0, 1):
            y_line = block.line_y(level, odd)
            drawing.rect(frame, "Metal2", (x_lo, y_line - LINE_WIDTH / 2), (x_hi, y_line + LINE_WIDTH / 2))
            name = f"B{level}" if odd else f"B{level}N"
            lines.setdefault(name, []).append((frame.point(x_lo, y_line), frame.point(x_hi, y_line)))

    # joins between rows, inputs up to the top edge, the last output down to the bottom edge
    for pair in block.pairs:
        y = block.row_y(pair.level)
        for source, name in zip(pair.sources, pair.nets):
            if name in block.inputs:
                drawing.wire(frame, "Metal3", (source, y), (source, block.top))
            elif name in block.feeds:
                drawing.stack(frame, source, y, top="Metal5", m1_pad=False)
            else:
                above = block.row_y(pair.level - 1) + (0 if pair.level - 1 == 0 else STRAP_Y)
                drawing.wire(frame, "Metal3", (source, above), (source, y))
    for pair in block.pairs:
        if pair.level == block.levels.stop - 1:
            drawing.wire(frame, "Metal3", (pair.out_x, block.row_y(pair.level) + STRAP_Y), (pair.out_x, block.bottom))

    # substrate ties along the top and bottom, joined at both ends
    for y0 in (block.top - TIE_WIDTH, block.bottom):
        draw_tie(drawing, frame, (x_lo, y0), (x_hi, y0 + TIE_WIDTH))
    for x0 in (x_lo, x_hi - TIE_WIDTH):
        drawing.rect(frame, "Metal1", (x0, block.bottom), (x0 + TIE_WIDTH, block.top))


def draw_tie(drawing, frame, p0, p1):
    """A ptap strip: Activ in pSD, a row of contacts, Metal1 over it."""
    (x0, y0), (x1, y1) = p0, p1
    drawing.rect(frame, "Activ", (x0, y0), (x1, y1))
    drawing.rect(frame, "pSD", (x0 - 0.03, y0 - 0.03), (x1 + 0.03, y1 + 0.03))
    drawing.rect(frame, "Metal1", (x0, y0 + 0.09), (x1, y1 - 0.09))
    y = (y0 + y1) / 2
    count = int((x1 - x0 - 0.28) / 0.36) + 1
    start = x0 + (x1 - x0 - (count - 1) * 0.36) / 2
    for index in range(count):
        drawing.box(frame, "Cont", (start + index * 0.36, y), (CONT, CONT))


# routes between the blocks, on their own tracks
TRACK = 0.7
ROUTE_WIDTH = 0.3
ROUTE_PAD = 0.38
CHANNEL_GAP = 1.5
FAN_GAP = 10.0                           # array edge to the tree's inputs, where the tap routes spread


@dataclass
class Plan:
    left: Block
    right: Block
    feeds: list                          # net, right output (x, y), feed (x, y)
    lines: dict = field(default_factory=dict)


def array_half_width():
    x0, _, x1, _ = ladder.plan().outline
    return max(-x0, x1)


def plan(half_width=None):
    """The left column holds levels 0 to 7, the right column levels 0 to 2; the array sits between them."""
    sides = side_groups()
    inner = (half_width or array_half_width()) + FAN_GAP
    left = build_block("left", Frame((0.0, 0.0), -1), list(reversed(sides["left"])), range(0, LEVELS))
    right = build_block("right", Frame((0.0, 0.0), 1), list(sides["right"]), range(0, GROUP_LEVELS))
    for block, sign in ((left, -1), (right, 1)):
        xs = list(block.inputs.values())
        middle = (min(xs) + max(xs)) / 2
        block.frame.origin = (sign * (inner + block.top), -sign * middle)
    outputs = right.outputs()
    feeds = []
    for name, x in sorted(left.feeds.items(), key=lambda item: int(item[0].split("_")[1])):
        feeds.append((name, right.frame.point(outputs[name], right.bottom), left.frame.point(x, left.row_y(GROUP_LEVELS))))
    return Plan(left, right, feeds)


def bounds(points):
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return min(xs), min(ys), max(xs), max(ys)


def block_box(block):
    x_lo, x_hi = block.span
    return bounds([block.frame.point(x, y) for x in (x_lo, x_hi) for y in (block.top, block.bottom)])


def draw(layout):
    drawing = Drawing()
    top = Frame((0.0, 0.0), 0)
    lines = layout.lines
    for block in (layout.left, layout.right):
        draw_block(drawing, block, lines)
    left_box, right_box = block_box(layout.left), block_box(layout.right)
    floor = min(left_box[1], right_box[1])

    # Metal5 feeds: right output out to its own track, down, across under everything, up the far left
    count = len(layout.feeds)
    for k, (name, (x_r, y_r), (x_f, y_f)) in enumerate(layout.feeds):
        x_right = right_box[2] + CHANNEL_GAP + k * TRACK
        x_left = left_box[0] - CHANNEL_GAP - k * TRACK
        y_low = floor - CHANNEL_GAP - (2 * GROUP_LEVELS + 2) * TRACK - DRIVER_SPACE - k * TRACK
        drawing.wire(top, "Metal3", (x_r, y_r), (x_right, y_r), ROUTE_WIDTH)
        drawing.box(top, "Via3", (x_right, y_r), (VIA, VIA))
        drawing.box(top, "Metal3", (x_right, y_r), (ROUTE_PAD, ROUTE_PAD))
        drawing.wire(top, "Metal4", (x_right, y_r), (x_right, y_low), ROUTE_WIDTH)
        for corner in ((x_right, y_low), (x_left, y_low), (x_left, y_f)):
            drawing.box(top, "Via4", corner, (VIA, VIA))
            drawing.box(top, "Metal4", corner, (ROUTE_PAD, ROUTE_PAD))
            drawing.box(top, "Metal5", corner, (ROUTE_PAD, ROUTE_PAD))
        drawing.box(top, "Metal4", (x_right, y_r), (ROUTE_PAD, ROUTE_PAD))
        drawing.wire(top, "Metal5", (x_right, y_low), (x_left, y_low), ROUTE_WIDTH)
        drawing.wire(top, "Metal4", (x_left, y_low), (x_left, y_f), ROUTE_WIDTH)
        drawing.wire(top, "Metal5", (x_left, y_f), (x_f, y_f), ROUTE_WIDTH)
    outer_left = left_box[0] - CHANNEL_GAP - count * TRACK

    # right column's lines down to their own Metal3 tracks and across to the left column's lines
    driver_top = floor - CHANNEL_GAP - (2 * GROUP_LEVELS + 1) * TRACK
    ends = {}
    for name, pieces in lines.items():
        bottoms = [min(piece, key=lambda point: point[1]) for piece in pieces]
        ends[name] = sorted(bottoms)          # left column first
    for k, name in enumerate(sorted((n for n, b in ends.items() if len(b) == 2), key=line_order)):
        (x_l, y_l), (x_r, y_r) = ends[name]
        y_track = floor - CHANNEL_GAP - k * TRACK
        drawing.rect(top, "Metal2", (x_r - LINE_WIDTH / 2, y_track - ROUTE_PAD / 2), (x_r + LINE_WIDTH / 2, y_r))
        for x in (x_l, x_r):
            drawing.box(top, "Via2", (x, y_track), (VIA, VIA))
            drawing.box(top, "Metal3", (x, y_track), (ROUTE_PAD, ROUTE_PAD))
        drawing.wire(top, "Metal3", (x_r, y_track), (x_l, y_track), ROUTE_WIDTH)
    pins = {}
    for name, bottoms in ends.items():
        x_l, y_l = bottoms[0]
        drawing.rect(top, "Metal2", (x_l - LINE_WIDTH / 2, driver_top), (x_l + LINE_WIDTH / 2, y_l))
        pins[name] = (x_l, driver_top + LINE_WIDTH / 2)
        drawing.label(name, pins[name], "Metal2.text")

    # VSS: the columns' tie rings joined on Metal1 under the right column's lines
    y_vss = floor - CHANNEL_GAP / 2
    drawing.rect(top, "Metal1", (left_box[0], y_vss - 0.4), (right_box[2], y_vss + 0.4))
    for box in (left_box, right_box):
        drawing.rect(top, "Metal1", (box[0], y_vss), (box[0] + TIE_WIDTH, box[1] + TIE_WIDTH))
        drawing.rect(top, "Metal1", (box[2] - TIE_WIDTH, y_vss), (box[2], box[1] + TIE_WIDTH))
    drawing.label("VSS", (left_box[0] + TIE_WIDTH / 2, y_vss), "Metal1.text")

    # inputs and the output
    for block in (layout.left, layout.right):
        for name, x in block.inputs.items():
            drawing.label(name, block.frame.point(x, block.top), "Metal3.text")
    ((name, x_out),) = layout.left.outputs().items()
    x_pin, y_pin = layout.left.frame.point(x_out, layout.left.bottom)
    drawing.wire(top, "Metal3", (x_pin, y_pin), (outer_left, y_pin))
    drawing.label(name, (outer_left + WIRE / 2, y_pin), "Metal3.text")
    layout.pins = pins
    return drawing.library


DRIVER_SPACE = 12.0                      # below the lines' ends, for the drivers


def line_order(name):
    return (int(name[1]), name.endswith("N"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the switch tree")
    parser.add_argument("--output", type=pathlib.Path, default=TARGET)
    options = parser.parse_args(argv)

    layout = plan()
    library = draw(layout)
    units = sum(1 for ref in library.top_level()[0].references if ref.cell.name == "tree_unit")
    write(library, options.output, f"{units} units")
    return 0


def write(library, output, contents):
    """Write a block's GDS and say what it holds and its outline."""
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {contents}, {x1 - x0:.2f} x {y1 - y0:.2f} um outline")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"{cell.name}: wrote {output}")


if __name__ == "__main__":
    sys.exit(main())
