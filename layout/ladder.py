"""Drawn resistor array"""

import argparse
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

import gdstk

from circuits.generate_ladder import node
from model.allocation import CHOSEN

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "build" / "gds" / "ladder.gds"
PLOT = ROOT / "doc" / "plots" / "ladder_layout.png"

SECTIONS = CHOSEN.sections
UNITS = CHOSEN.units
HALF = UNITS // 2
COARSE_UNITS = CHOSEN.coarse_units
COARSE_HALF = COARSE_UNITS // 2
FINE = CHOSEN.fine
COARSE = CHOSEN.coarse

# kit layers (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "pSD": (14, 0), "SalBlock": (28, 0), "Substrate": (40, 0),
    "HeatRes": (52, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),
}

# rppd head as the kit's PCell draws it, um beyond the end of the body
HEAD_POLY = 0.43
HEAD_CONT = (0.20, 0.36)
HEAD_METAL = (0.13, 0.43)
CONT_INSET = 0.07
METAL_INSET = 0.02
IMPLANT_END = 0.61
IMPLANT_SIDE = 0.18
SALICIDE_SIDE = 0.20
HEAD_METAL_WIDTH = HEAD_METAL[1] - HEAD_METAL[0]
CONTACT_CENTRE = sum(HEAD_CONT) / 2

# pitches
UNIT_GAP = 2 * IMPLANT_END  # pSD and EXTBlock of neighbours abut
BODY_GAP = 1.0              # fine to coarse body, SalBlocks 0.6 apart (Sal.b 0.42)
ROW_PITCH = FINE.width + COARSE.width + 2 * BODY_GAP
FINE_PITCH = FINE.length + UNIT_GAP
COARSE_PITCH = COARSE.length + UNIT_GAP

# crossover: Metal1 stub, two Via1 cuts, Metal2 leg up to the turn and back down
LEG_WIDTH = 0.5
LEG_PITCH = 0.8             # Metal2 space 0.3, above 0.24 for lines wider than 0.39 um
FINE_STUB = (1.0, 0.5)      # offset from the row centre, width
COARSE_STUB = (0.6, 0.4)
VIA_SIZE = 0.19
VIA_OFFSET = 0.205          # cut centres either side of the stub, 0.22 apart
VIA_PAD = 0.8               # Metal1 landing height under a leg
CUTS = 2
CHANNEL_MARGIN = 1.0
TURN_MARGIN = 1.5

# ring and ties
RING_GAP = 1.5
RING_WIDTH = 1.0
TIE = 1.0
TIE_CONT = 0.16
TIE_CONT_SPACE = 0.18
TIE_IMPLANT = 0.03
TIES_A_SIDE = 3

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# kit interconnect figures
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
TYPICAL_TABLE = KIT / "parasitics" / "itf" / "sg13g2_typ.itf"
CORNER_TABLE = KIT / "magic" / "ihp-sg13g2-extract.tech"


def typical_resistance(path=TYPICAL_TABLE):
    """Sheet (ohm/sq) and cut (ohm) resistance from the kit's typical interconnect table."""
    text = pathlib.Path(path).read_text()
    figures = {}
    for name in ("Metal1", "Metal2"):
        found = re.search(rf"CONDUCTOR\s+{name}\s*\{{[^}}]*RPSQ\s*=\s*([0-9.]+)", text)
        if not found:
            raise ValueError(f"{path}: no RPSQ for {name}")
        figures[name] = float(found.group(1))
    found = re.search(r"VIA\s+Via1\s*\{[^}]*RPV\s*=\s*([0-9.]+)", text)
    if not found:
        raise ValueError(f"{path}: no RPV for Via1")
    figures["Via1"] = float(found.group(1))
    return figures


def high_resistance(path=CORNER_TABLE):
    """Sheet and cut resistance of the high-resistance corner in the kit's Magic extraction rules."""
    text = pathlib.Path(path).read_text()
    block = re.search(r"variants \(hrhc\),\(hrlc\)(.*?)variants", text, re.S)
    if not block:
        raise ValueError(f"{path}: no high-resistance corner")
    figures = {}
    for name, pattern in (("Metal1", r"resist \(allm1\)/metal1\s+(\d+)"),
                          ("Metal2", r"resist \(allm2\)/metal2\s+(\d+)"),
                          ("Via1", r"contact via1\s+(\d+)")):
        found = re.search(pattern, block.group(1))
        if not found:
            raise ValueError(f"{path}: no {name} in the high-resistance corner")
        figures[name] = float(found.group(1)) / 1000.0
    return figures


# geometry of the current path
@dataclass
class Wire:
    """Straight piece of metal, given by its centre line."""

    layer: str
    start: tuple
    end: tuple
    width: float

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    def corners(self):
        half = self.width / 2
        x0, x1 = sorted((self.start[0], self.end[0]))
        y0, y1 = sorted((self.start[1], self.end[1]))
        if y0 == y1:
            return (x0, y0 - half), (x1, y1 + half)
        return (x0 - half, y0), (x1 + half, y1)


@dataclass
class Via:
    centre: tuple
    cuts: int = CUTS


@dataclass
class Route:
    """Series metal of one fine string, one coarse resistor or one junction."""

    name: str
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)


@dataclass
class Unit:
    name: str
    cell: str
    origin: tuple


@dataclass
class Plan:
    units: list
    routes: dict
    shapes: list
    labels: list
    ties: list
    outline: tuple


def series_resistance(route, figures):
    """Metal and via resistance of a route: centre-line squares times the sheet resistance."""
    total = 0.0
    for wire in route.wires:
        if wire.layer not in figures:
            raise KeyError(f"{route.name}: no sheet resistance for {wire.layer}")
        if wire.width <= 0:
            raise ValueError(f"{route.name}: wire of width {wire.width}")
        total += figures[wire.layer] * wire.length / wire.width
    for via in route.vias:
        if via.cuts < 1:
            raise ValueError(f"{route.name}: via with {via.cuts} cuts")
        total += figures["Via1"] / via.cuts
    return total


def resistances(plan, figures, kind):
    """Series resistance of every route of one kind (fine, coarse, junction) and their spread."""
    values = {name: series_resistance(route, figures) for name, route in plan.routes.items()
              if re.fullmatch(rf"{kind}\d+", name)}
    if not values:
        raise ValueError(f"no {kind} routes in the plan")
    return values, max(values.values()) - min(values.values())


# placement frame: the left side as drawn; the right side is its point reflection
def row_y(row):
    return (row - (SECTIONS - 1) / 2) * ROW_PITCH


def reflect(point, side):
    return point if side == "left" else (-point[0], -point[1])


def leg_x(index):
    legs = 4 * SECTIONS
    return (index - (legs - 1) / 2) * LEG_PITCH


def outer_x():
    """Body start of slot 0 on the left."""
    channel = leg_x(0) - LEG_WIDTH / 2 - CHANNEL_MARGIN
    return channel - HEAD_METAL[1] - (COARSE_HALF - 1) * COARSE_PITCH - COARSE.length


def start_side(section):
    """String and coarse resistor k start on the left for even k; junctions alternate sides."""
    return "left" if section % 2 == 0 else "right"


def other(side):
    return "right" if side == "left" else "left"


class Builder:
    def __init__(self):
        self.units, self.shapes, self.labels, self.ties = [], [], [], []
        self.routes = {}
        self.dummies = 0
        self.x_out = outer_x()
        self.turn_y = row_y(SECTIONS - 0.5) + TURN_MARGIN

    def route(self, name):
        return self.routes.setdefault(name, Route(name))

    def rect(self, layer, p0, p1):
        (x0, x1), (y0, y1) = sorted((p0[0], p1[0])), sorted((p0[1], p1[1]))
        self.shapes.append((layer, (snap(x0), snap(y0)), (snap(x1), snap(y1))))

    def label(self, text, point):
        self.labels.append((text, (snap(point[0]), snap(point[1]))))

    def wire(self, route, layer, start, end, width):
        route.wires.append(Wire(layer, start, end, width))

    # units
    def body_x(self, pitch, slot):
        return self.x_out + slot * pitch

    def place(self, name, cell, size, side, x0, y_centre):
        length, width = size
        corner = (x0, y_centre - width / 2)
        if side == "right":
            corner = (-x0 - length, -y_centre - width / 2)
        self.units.append(Unit(name, cell, (snap(corner[0]), snap(corner[1]))))

    def dummy(self, cell, size, side, x0, y_centre):
        self.place(f"dummy{self.dummies}", cell, size, side, x0, y_centre)
        self.dummies += 1
        # both heads and the body to VSS
        length, width = size
        self.rect("Metal1", reflect((x0 - HEAD_METAL[1], y_centre - width / 2 + METAL_INSET), side),
                  reflect((x0 + length + HEAD_METAL[1], y_centre + width / 2 - METAL_INSET), side))

    def head(self, unit, pitch, slot, end, y_centre, side):
        """Centre of a head's contact bar; end is outer (towards the edge) or inner."""
        x0 = self.body_x(pitch, slot)
        x = x0 - CONTACT_CENTRE if end == "outer" else x0 + unit.length + CONTACT_CENTRE
        return reflect((x, y_centre), side)

    def half(self, kind, side, y_centre, names, route, taps):
        """Units of one half from the edge inwards, joined head to head on Metal1."""
        unit = FINE if kind == "fine" else COARSE
        pitch = FINE_PITCH if kind == "fine" else COARSE_PITCH
        cell = "rppd_fine" if kind == "fine" else "rppd_coarse"
        for slot, name in enumerate(names):
            self.place(name, cell, (unit.length, unit.width), side, self.body_x(pitch, slot), y_centre)
        for slot in range(len(names) - 1):
            start = self.head(unit, pitch, slot, "inner", y_centre, side)
            end = self.head(unit, pitch, slot + 1, "outer", y_centre, side)
            self.wire(route, "Metal1", start, end, unit.width - 2 * METAL_INSET)
            if taps[slot]:
                self.label(taps[slot], ((start[0] + end[0]) / 2, start[1]))

    def crossover(self, route, kind, y_centre, leg, label=None):
        """Each half's inner head to its own leg, both legs up to the turn above the array."""
        unit = FINE if kind == "fine" else COARSE
        pitch = FINE_PITCH if kind == "fine" else COARSE_PITCH
        offset, width = FINE_STUB if kind == "fine" else COARSE_STUB
        slot = (HALF if kind == "fine" else COARSE_HALF) - 1
        legs = {"left": leg_x(2 * leg), "right": leg_x(2 * leg + 1)}
        for side in ("left", "right"):
            head = self.head(unit, pitch, slot, "inner", y_centre, side)
            y_stub = head[1] + (offset if side == "left" else -offset)
            x_leg = legs[side]
            self.wire(route, "Metal1", head, (head[0], y_stub), HEAD_METAL_WIDTH)
            self.wire(route, "Metal1", (head[0], y_stub), (x_leg, y_stub), width)
            route.vias.append(Via((x_leg, y_stub)))
            self.wire(route, "Metal2", (x_leg, y_stub), (x_leg, self.turn_y), LEG_WIDTH)
        self.wire(route, "Metal2", (legs["left"], self.turn_y), (legs["right"], self.turn_y), LEG_WIDTH)
        if label:
            self.label(label, self.head(unit, pitch, slot, "inner", y_centre, "left"))

    def edge(self, route, side, y0, y1):
        """Metal1 along the column of outer heads."""
        x = self.x_out - CONTACT_CENTRE
        self.wire(route, "Metal1", reflect((x, y0), side), reflect((x, y1), side), HEAD_METAL_WIDTH)


def fine_names(section, side):
    """Unit names from slot 0 (edge) inwards: units 0 to 7 on the start side, 15 to 8 on the other."""
    if side == start_side(section):
        return [f"rf{section}_{j}" for j in range(HALF)]
    return [f"rf{section}_{j}" for j in range(UNITS - 1, HALF - 1, -1)]


def fine_taps(section, side):
    base = section * UNITS
    if side == start_side(section):
        return [node(base + j + 1) for j in range(HALF - 1)]
    return [node(base + UNITS - 1 - j) for j in range(HALF - 1)]


def coarse_names(resistor, side):
    if side == start_side(resistor):
        return [f"rc{resistor}_{i}" for i in range(COARSE_HALF)]
    return [f"rc{resistor}_{i}" for i in range(COARSE_UNITS - 1, COARSE_HALF - 1, -1)]


def plan():
    """Place every unit and draw every wire; geometry only."""
    build = Builder()
    fine_size = (FINE.length, FINE.width)
    coarse_size = (COARSE.length, COARSE.width)
    short_size = (FINE.length, COARSE.width)

    # fine string k: row k on the left, its reflection on the right
    for k in range(SECTIONS):
        route = build.route(f"fine{k}")
        for side in ("left", "right"):
            build.half("fine", side, row_y(k), fine_names(k, side), route, fine_taps(k, side))
        build.crossover(route, "fine", row_y(k), k, node(k * UNITS + HALF))

    # coarse resistor k: the gap below row k, both sides
    for k in range(SECTIONS):
        route = build.route(f"coarse{k}")
        y = row_y(k - 0.5)
        for side in ("left", "right"):
            build.half("coarse", side, y, coarse_names(k, side), route, [None] * (COARSE_HALF - 1))
        build.crossover(route, "coarse", y, SECTIONS + k)

        # feed from the end half's outer head to string k's end head, half a row pitch
        build.edge(route, other(start_side(k)), y, row_y(k))

    # junctions: string k's end head, across the gap of coarse k+1, to string k+1's start head
    for k in range(SECTIONS - 1):
        route = build.route(f"junction{k + 1}")
        side = other(start_side(k))
        build.edge(route, side, row_y(k), row_y(k + 0.5))
        build.edge(route, side, row_y(k + 0.5), row_y(k + 1))
        build.label(node((k + 1) * UNITS), reflect((build.x_out - CONTACT_CENTRE, row_y(k + 0.5)), side))
    route = build.route("bottom")
    build.edge(route, "left", row_y(-0.5), row_y(0))
    build.label("VREFL", (build.x_out - CONTACT_CENTRE, row_y(-0.5)))
    end = other(start_side(SECTIONS - 1))
    build.label("VREFH", reflect((build.x_out - CONTACT_CENTRE, row_y(SECTIONS - 1)), end))

    # dummies: a column beyond the edge heads, a fine row above and below, the spare coarse gap
    column = build.body_x(FINE_PITCH, -1)
    for side in ("left", "right"):
        for row in range(-1, SECTIONS + 1):
            build.dummy("rppd_fine", fine_size, side, column, row_y(row))
            if row < SECTIONS:
                build.dummy("rppd_short", short_size, side, column, row_y(row + 0.5))
        for row in (-1, SECTIONS):
            for slot in range(HALF):
                build.dummy("rppd_fine", fine_size, side, build.body_x(FINE_PITCH, slot), row_y(row))
            build.rect("Metal1", reflect((column, row_y(row) - 0.5), side),
                       reflect((build.body_x(FINE_PITCH, HALF - 1) + FINE.length, row_y(row) + 0.5), side))
        for slot in range(COARSE_HALF):
            build.dummy("rppd_coarse", coarse_size, side, build.body_x(COARSE_PITCH, slot), row_y(SECTIONS - 0.5))
        build.rect("Metal1", reflect((column, row_y(SECTIONS - 0.5) - 0.2), side),
                   reflect((build.body_x(COARSE_PITCH, COARSE_HALF - 1) + COARSE.length, row_y(SECTIONS - 0.5) + 0.2),
                           side))

    # ring outline around the implants and the turn of the crossovers
    x_edge = column - IMPLANT_END - RING_GAP
    y_edge = row_y(SECTIONS) + FINE.width / 2 + SALICIDE_SIDE + RING_GAP
    y_edge = max(y_edge, build.turn_y + LEG_WIDTH / 2 + RING_GAP)
    inner = (snap(x_edge), snap(-y_edge), snap(-x_edge), snap(y_edge))
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    for p0, p1 in (((outer[0], outer[1]), (outer[2], inner[1])), ((outer[0], inner[3]), (outer[2], outer[3])),
                   ((outer[0], outer[1]), (inner[0], outer[3])), ((inner[2], outer[1]), (outer[2], outer[3]))):
        build.rect("Metal1", p0, p1)

    # dummy column out to the ring
    for side in ("left", "right"):
        for row in range(-1, SECTIONS + 1):
            for y, half_height in ((row_y(row), FINE.width / 2 - METAL_INSET),
                                   (row_y(row + 0.5), COARSE.width / 2 - METAL_INSET)):
                if row == SECTIONS and y != row_y(row):
                    continue
                build.rect("Metal1", reflect((inner[0], y - half_height), side),
                           reflect((column, y + half_height), side))
    centre_x, centre_y = (outer[0] + inner[0]) / 2, (outer[1] + inner[1]) / 2
    for n in range(TIES_A_SIDE):
        share = (n + 1) / (TIES_A_SIDE + 1)
        x = outer[0] + share * (outer[2] - outer[0])
        y = outer[1] + share * (outer[3] - outer[1])
        build.ties += [(x, centre_y), (x, -centre_y), (centre_x, y), (-centre_x, y)]
    build.label("VSS", (centre_x, 0.0))
    return Plan(build.units, build.routes, build.shapes, build.labels, build.ties, outer)


# cells
def unit_cell(library, name, length, width):
    cell = library.new_cell(name)
    layer = {key: {"layer": value[0], "datatype": value[1]} for key, value in LAYERS.items()}

    def box(key, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), **layer[key]))

    box("PolyRes", 0, 0, length, width)
    box("HeatRes", 0, 0, length, width)
    box("SalBlock", 0, -SALICIDE_SIDE, length, width + SALICIDE_SIDE)
    box("EXTBlock", 0, -SALICIDE_SIDE, length, width + SALICIDE_SIDE)
    box("pSD", -IMPLANT_END, -IMPLANT_SIDE, length + IMPLANT_END, width + IMPLANT_SIDE)
    box("EXTBlock", -IMPLANT_END, -IMPLANT_SIDE, length + IMPLANT_END, width + IMPLANT_SIDE)
    for x0, sign in ((0.0, -1), (length, 1)):
        box("GatPoly", x0, 0, x0 + sign * HEAD_POLY, width)
        box("Cont", x0 + sign * HEAD_CONT[0], CONT_INSET, x0 + sign * HEAD_CONT[1], width - CONT_INSET)
        box("Metal1", x0 + sign * HEAD_METAL[0], METAL_INSET, x0 + sign * HEAD_METAL[1], width - METAL_INSET)
    return cell


def tie_cell(library):
    cell = library.new_cell("ptap")
    layer = {key: {"layer": value[0], "datatype": value[1]} for key, value in LAYERS.items()}
    half = TIE / 2
    cell.add(gdstk.rectangle((-half, -half), (half, half), **layer["Activ"]))
    cell.add(gdstk.rectangle((-half, -half), (half, half), **layer["Substrate"]))
    cell.add(gdstk.rectangle((-half - TIE_IMPLANT,) * 2, (half + TIE_IMPLANT,) * 2, **layer["pSD"]))
    count = int((TIE - 2 * CONT_INSET + TIE_CONT_SPACE) // (TIE_CONT + TIE_CONT_SPACE))
    span = count * TIE_CONT + (count - 1) * TIE_CONT_SPACE
    for i in range(count):
        for j in range(count):
            x = snap(-span / 2 + i * (TIE_CONT + TIE_CONT_SPACE))
            y = snap(-span / 2 + j * (TIE_CONT + TIE_CONT_SPACE))
            cell.add(gdstk.rectangle((x, y), (snap(x + TIE_CONT), snap(y + TIE_CONT)), **layer["Cont"]))
    cell.add(gdstk.rectangle((snap(-span / 2), snap(-span / 2 - 0.05)), (snap(span / 2), snap(span / 2 + 0.05)),
                             **layer["Metal1"]))
    return cell


def via_shapes(via):
    """Metal1 landing and cuts of one via; the leg's Metal2 is its own wire."""
    if via.cuts not in (1, 2):
        raise ValueError(f"a landing holds one or two cuts, not {via.cuts}")
    x, y = via.centre
    shapes = [("Metal1", (x - LEG_WIDTH / 2, y - VIA_PAD / 2), (x + LEG_WIDTH / 2, y + VIA_PAD / 2)),
              ("Metal2", (x - LEG_WIDTH / 2, y - VIA_PAD / 2), (x + LEG_WIDTH / 2, y))]
    offsets = [0.0] if via.cuts == 1 else [-VIA_OFFSET, VIA_OFFSET]
    for dy in offsets:
        shapes.append(("Via1", (x - VIA_SIZE / 2, y + dy - VIA_SIZE / 2), (x + VIA_SIZE / 2, y + dy + VIA_SIZE / 2)))
    return shapes


def draw(layout_plan):
    """The plan as a GDS library with top cell ladder."""
    library = gdstk.Library("leyladder", unit=1e-6, precision=1e-9)
    cells = {
        "rppd_fine": unit_cell(library, "rppd_fine", FINE.length, FINE.width),
        "rppd_coarse": unit_cell(library, "rppd_coarse", COARSE.length, COARSE.width),
        "rppd_short": unit_cell(library, "rppd_short", FINE.length, COARSE.width),
    }
    tie = tie_cell(library)
    top = library.new_cell("ladder")
    layer = {key: {"layer": value[0], "datatype": value[1]} for key, value in LAYERS.items()}

    for unit in layout_plan.units:
        reference = gdstk.Reference(cells[unit.cell], unit.origin)
        reference.set_gds_property(1, unit.name)
        top.add(reference)

    shapes = list(layout_plan.shapes)
    for route in layout_plan.routes.values():
        for wire in route.wires:
            shapes.append((wire.layer, *wire.corners()))
        for via in route.vias:
            shapes += via_shapes(via)
    for key, p0, p1 in shapes:
        top.add(gdstk.rectangle((snap(p0[0]), snap(p0[1])), (snap(p1[0]), snap(p1[1])), **layer[key]))

    for text, point in layout_plan.labels:
        top.add(gdstk.Label(text, point, **{"layer": LAYERS["Metal1.text"][0], "texttype": LAYERS["Metal1.text"][1]}))
    for point in layout_plan.ties:
        top.add(gdstk.Reference(tie, (snap(point[0]), snap(point[1]))))
    return library


def report(layout_plan, out=sys.stdout):
    """Print the series metal of every route at the typical and the high-resistance corner."""
    tables = {"typical": typical_resistance(), "high": high_resistance()}
    print(f"series metal and Via1 (typical: {TYPICAL_TABLE.name}; high: {CORNER_TABLE.name}, hrhc)", file=out)
    spreads = {}
    for kind in ("fine", "coarse", "junction"):
        rows = {}
        for corner, figures in tables.items():
            values, width = resistances(layout_plan, figures, kind)
            spreads[(kind, corner)] = width
            for name, value in values.items():
                rows.setdefault(name, {})[corner] = value
        for name, value in rows.items():
            print(f"  {name:11s} {value['typical']:8.3f} ohm typical {value['high']:8.3f} ohm high", file=out)
        print(f"  {kind} spread {spreads[(kind, 'typical')]:.4f} ohm typical, "
              f"{spreads[(kind, 'high')]:.4f} ohm high", file=out)
    bottom = layout_plan.routes["bottom"]
    print(f"  VREFL strap {series_resistance(bottom, tables['typical']):8.3f} ohm typical "
          f"{series_resistance(bottom, tables['high']):8.3f} ohm high", file=out)
    return spreads


def plot(gds, target):
    """Resistor bodies, Metal1 and Metal2 of the written GDS, flattened, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    top = next(cell for cell in gdstk.read_gds(gds).top_level() if cell.name == "ladder")
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(7.5, 6.0), dpi=110)
    for key, colour, alpha in (("PolyRes", "tab:red", 0.9), ("Metal1", "tab:blue", 0.35), ("Metal2", "tab:green", 0.5)):
        layer, datatype = LAYERS[key]
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=key))
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ladder: rppd bodies (red), Metal1 (blue), Metal2 (green)", fontsize=9)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"ladder: wrote {target}")


def main():
    parser = argparse.ArgumentParser(description="draw the resistor array")
    parser.add_argument("--output", type=pathlib.Path, default=TARGET)
    parser.add_argument("--plot", type=pathlib.Path, nargs="?", const=PLOT, help="also draw the layout as a PNG")
    options = parser.parse_args()

    layout_plan = plan()
    fine = sum(1 for unit in layout_plan.units if unit.name.startswith("rf"))
    coarse = sum(1 for unit in layout_plan.units if unit.name.startswith("rc"))
    dummies = sum(1 for unit in layout_plan.units if unit.name.startswith("dummy"))
    x0, y0, x1, y1 = layout_plan.outline
    print(f"ladder: {fine} fine, {coarse} coarse and {dummies} dummy units, "
          f"{x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    spreads = report(layout_plan)
    if spreads[("fine", "high")] >= 2.0:
        print("ladder: fine-string spread is 2 ohm or more")
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    draw(layout_plan).write_gds(options.output)
    print(f"ladder: wrote {options.output}")
    if options.plot:
        plot(options.output, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
