"""Drawn resistor array"""

import argparse
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

import gdstk
import numpy as np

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
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "pSD": (14, 0),
    "SalBlock": (28, 0), "Substrate": (40, 0), "HeatRes": (52, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")

# rppd head as the kit's PCell draws it, um beyond the end of the body
HEAD_POLY = 0.43
HEAD_CONT = (0.20, 0.36)
HEAD_METAL = (0.13, 0.43)
CONT_INSET = 0.07
CONT_SPACE = 0.18           # Cnt.b, the space between the cuts counted in a head's bar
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

# crossover: Metal1 stub, a via column, legs up to the turn above the array and back down
FINE_LEG = (0.7, 1.0)       # width, pitch; Metal2 to Metal5 space 0.3, above 0.24 beside lines wider than 0.39 um
COARSE_LEG = (0.3, 0.6)     # the coarse legs carry a small share of the current and need no width
FINE_STUB = (1.055, 1.85)   # offset from the row centre, width; inside the head, 0.47 um clear of the coarse stubs
COARSE_STUB = (0.6, 0.4)
FINE_LEGS = ("Metal2", "Metal3", "Metal4", "Metal5")
COARSE_LEGS = ("Metal2",)
VIA_SIZE = 0.19
VIA_PITCH = 0.41            # Via1 to Via4 space 0.22
VIA_LANDING = 0.1           # metal beyond the end cuts, above the 0.05 um endcap rules
VIA_END = 0.05              # least metal beside a cut (M2.c1 to M5.c1, V1.c1)
FINE_CUTS = (4, 2)          # rows, columns; as many rows as the fine stub holds
COARSE_CUTS = (2, 1)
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
    for kind, names, key in (("CONDUCTOR", METALS, "RPSQ"), ("VIA", VIAS, "RPV")):
        for name in names:
            found = re.search(rf"{kind}\s+{name}\s*\{{[^}}]*{key}\s*=\s*([0-9.]+)", text)
            if not found:
                raise ValueError(f"{path}: no {key} for {name}")
            figures[name] = float(found.group(1))
    return figures


def contact_figures(path=TYPICAL_TABLE):
    """Cut side (um) and resistance per cut (ohm) of Cont from GatPoly to Metal1 in the kit's typical table."""
    text = pathlib.Path(path).read_text()
    found = re.search(r"VIA\s+Cont\s*\{[^}]*FROM\s*=\s*GatPoly[^}]*AREA\s*=\s*([0-9.]+)[^}]*RPV\s*=\s*([0-9.]+)", text)
    if not found:
        raise ValueError(f"{path}: no Cont from GatPoly with AREA and RPV")
    area, per_cut = float(found.group(1)), float(found.group(2))
    if area <= 0 or per_cut <= 0:
        raise ValueError(f"{path}: Cont AREA {area} and RPV {per_cut}")
    return area ** 0.5, per_cut


def high_resistance(path=CORNER_TABLE):
    """Sheet and cut resistance of the high-resistance corner in the kit's Magic extraction rules."""
    text = pathlib.Path(path).read_text()
    block = re.search(r"variants \(hrhc\),\(hrlc\)(.*?)variants", text, re.S)
    if not block:
        raise ValueError(f"{path}: no high-resistance corner")
    figures = {}
    patterns = [(name, rf"resist \(allm{n}\)/metal{n}\s+(\d+)") for n, name in enumerate(METALS, 1)]
    patterns += [(name, rf"contact via{n}\s+(\d+)") for n, name in enumerate(VIAS, 1)]
    for name, pattern in patterns:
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
    """Via1 cuts in columns along y, from a Metal1 stub up to a leg of the given width."""

    centre: tuple
    cuts: int = 2
    level: str = "Via1"
    columns: int = 1
    width: float = COARSE_LEG[0]


@dataclass
class Stack:
    """Legs drawn alike on adjacent metals over one centre line, the metals joined by via columns at both ends."""

    layers: tuple
    path: list
    width: float
    cuts: int
    columns: int = 1

    @property
    def length(self):
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(self.path, self.path[1:]))

    def point(self, fraction):
        """Point on the centre line at a fraction of its length from the start."""
        left = fraction * self.length
        for a, b in zip(self.path, self.path[1:]):
            step = abs(b[0] - a[0]) + abs(b[1] - a[1])
            if left <= step:
                share = left / step if step else 0.0
                return (a[0] + share * (b[0] - a[0]), a[1] + share * (b[1] - a[1]))
            left -= step
        return self.path[-1]


@dataclass
class Tap:
    """A tap on a crossover's stack, at a share of its length from the left half's side."""

    name: str
    share: float
    left: "Route"
    right: "Route"
    stack: Stack


@dataclass
class Route:
    """Series metal of one fine string, one coarse resistor or one junction."""

    name: str
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    stacks: list = field(default_factory=list)
    tap: Tap = None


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


def stack_resistance(stack, figures):
    """End-to-end resistance of a stack, solved as a network: each metal from end to end, vias at both ends."""
    count = len(stack.layers)
    for layer in stack.layers:
        if layer not in figures:
            raise KeyError(f"no sheet resistance for {layer}")
    levels = [METALS.index(layer) for layer in stack.layers]
    if levels != list(range(levels[0], levels[0] + count)):
        raise ValueError(f"stack layers {stack.layers} are not adjacent metals")
    if stack.width <= 0 or stack.cuts < 1 or stack.length <= 0:
        raise ValueError(f"stack of width {stack.width}, {stack.cuts} cuts and length {stack.length}")

    # nodes 0 to count - 1 at the start, count to 2 count - 1 at the end
    conductance = np.zeros((2 * count, 2 * count))

    def join(a, b, value):
        conductance[a, a] += value
        conductance[b, b] += value
        conductance[a, b] -= value
        conductance[b, a] -= value

    for i, layer in enumerate(stack.layers):
        join(i, count + i, stack.width / (figures[layer] * stack.length))
    for i in range(count - 1):
        cut = VIAS[levels[i]]
        if cut not in figures:
            raise KeyError(f"no cut resistance for {cut}")
        join(i, i + 1, stack.cuts / figures[cut])
        join(count + i, count + i + 1, stack.cuts / figures[cut])

    # drive one ampere into the lowest metal's start, its end grounded
    keep = [n for n in range(2 * count) if n != count]
    drive = np.zeros(2 * count)
    drive[0] = 1.0
    voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], drive[keep])
    return float(voltage[0])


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
        total += figures[via.level] / via.cuts
    for stack in route.stacks:
        total += stack_resistance(stack, figures)
    return total


def resistances(plan, figures, kind):
    """Series resistance of every route of one kind (fine, coarse, junction) and their spread."""
    values = {name: series_resistance(route, figures) for name, route in plan.routes.items()
              if re.fullmatch(rf"{kind}\d+", name)}
    if not values:
        raise ValueError(f"no {kind} routes in the plan")
    return values, max(values.values()) - min(values.values())


def tap_split(route, figures):
    """Crossover metal either side of a route's middle tap: left head to the tap, tap to the right head."""
    tap = route.tap
    if tap is None:
        raise ValueError(f"{route.name} has no tap on its crossover")
    middle = stack_resistance(tap.stack, figures)
    return (series_resistance(tap.left, figures) + tap.share * middle,
            series_resistance(tap.right, figures) + (1 - tap.share) * middle)


def head_cuts(width, side):
    """Cuts that the contact bar of a head of this width holds at the kit's cut size and space."""
    bar = width - 2 * CONT_INSET
    cuts = int((bar + CONT_SPACE) // (side + CONT_SPACE) + 1e-9) if bar >= side else 0
    if cuts < 1:
        raise ValueError(f"a head {width} um wide holds no {side} um cut")
    return cuts


def contact_resistance(plan, name, contact):
    """Head contacts of one route's units in series, two heads a unit."""
    side, per_cut = contact
    nominal = {"rf": FINE.width, "rc": COARSE.width}
    prefix = {"fine": "rf", "coarse": "rc"}[re.fullmatch(r"(fine|coarse)\d+", name).group(1)]
    number = re.search(r"\d+$", name).group(0)
    units = [unit for unit in plan.units if re.fullmatch(rf"{prefix}{number}_\d+", unit.name)]
    if not units:
        raise ValueError(f"{name} has no units in the plan")
    # a unit counts at its kind's drawn width, whatever cell draws it
    return sum(2 * per_cut / head_cuts(nominal[prefix], side) for unit in units)


def lead_resistance(plan, name, figures):
    """Metal between a route's end heads and its two tap labels, both on the junctions' edge metal.

    T(16k) sits on coarse k's first head, halfway along junction k, and T(16k+16) halfway along junction k+1, so a fine
    string carries half of each junction (VREFL strap for string 0) and a coarse resistor the upper half only. VREFH
    sits on the last string's end head.
    """
    kind, number = re.fullmatch(r"(fine|coarse)(\d+)", name).groups()
    section = int(number)

    def half(junction, index):
        wires = plan.routes[f"junction{junction}"].wires
        if len(wires) != 2:
            raise ValueError(f"junction{junction} has {len(wires)} wires, not two halves")
        return series_resistance(Route("half", wires=[wires[index]]), figures)

    lead = half(section + 1, 0) if section < SECTIONS - 1 else 0.0
    if kind == "fine":
        lead += series_resistance(plan.routes["bottom"], figures) if section == 0 else half(section, 1)
    return lead


def totals(plan, figures, contact):
    """Contacts, metal, their sum and the tap-to-tap resistance of every fine string and coarse resistor."""
    found = {}
    for kind in ("fine", "coarse"):
        for name, metal in resistances(plan, figures, kind)[0].items():
            contacts = contact_resistance(plan, name, contact)
            found[name] = {"contacts": contacts, "metal": metal, "total": contacts + metal,
                           "port": contacts + metal + lead_resistance(plan, name, figures)}
    return found


# port-to-port resistance of the extracted array
def read_extracted(path):
    """Wire resistors and rppd bodies of an extracted ladder; every line must be one the reader knows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no extracted netlist")
    wires, bodies, opened, closed = [], [], False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        try:
            if words[0].lower() == ".subckt" and words[1] == "ladder":
                opened = True
            elif words[0].lower() == ".ends":
                closed = True
            elif words[0][0] in "Rr" and len(words) == 4:
                wires.append((words[1], words[2], float(words[3])))
            elif words[0][0] in "Cc" and len(words) == 4:
                float(words[3])
            elif words[0][0] in "Xx" and words[4] == "rppd":
                size = dict(word.split("=", 1) for word in words[5:])
                bodies.append((words[1], words[2], float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))))
            else:
                raise ValueError("unknown element")
        except (IndexError, KeyError, ValueError) as error:
            raise ValueError(f"{path}:{number}: cannot read {line.strip()[:80]!r} ({error})") from None
    if not (opened and closed and bodies and wires):
        raise ValueError(f"{path}: no complete .subckt ladder with rppd bodies and wire resistors")
    return wires, bodies


def port_resistance(wires, bodies, first, last, short):
    """Resistance between two nodes with the bodies of size short (w, l) closed and every other body removed."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, width, length in bodies:
        if abs(width - short[0]) < 1e-6 and abs(length - short[1]) < 1e-6:
            parent[root(a)] = root(b)

    # wires between merged nodes; the 1 Tohm and larger floats to ground are left out
    links = [(root(a), root(b), value) for a, b, value in wires if value < 1e12 and root(a) != root(b)]
    if any(value <= 0 for _, _, value in links):
        raise ValueError("a wire resistor is not positive")
    start, end = root(first), root(last)
    reach, todo = {start}, [start]
    neighbours = {}
    for a, b, _ in links:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    while todo:
        for other_node in neighbours.get(todo.pop(), []):
            if other_node not in reach:
                reach.add(other_node)
                todo.append(other_node)
    if end not in reach:
        raise ValueError(f"no path from {first} to {last}")

    # drive one ampere from first to last
    index = {node: i for i, node in enumerate(sorted(reach))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, value in links:
        if a in index:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / value
            conductance[j, j] += 1 / value
            conductance[i, j] -= 1 / value
            conductance[j, i] -= 1 / value
    keep = [i for i in range(len(index)) if i != index[end]]
    drive = np.zeros(len(index))
    drive[index[start]] = 1.0
    voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], drive[keep])
    return float(voltage[keep.index(index[start])])


def extracted_resistance(path):
    """Tap-to-tap resistance of every fine string and coarse resistor of an extracted ladder, bodies closed."""
    wires, bodies = read_extracted(path)
    found = {}
    for k in range(SECTIONS):
        ends = (node(k * UNITS), node((k + 1) * UNITS))
        found[f"fine{k}"] = port_resistance(wires, bodies, *ends, (FINE.width, FINE.length))
        found[f"coarse{k}"] = port_resistance(wires, bodies, *ends, (COARSE.width, COARSE.length))
    return found


# placement frame: the left side as drawn; the right side is its point reflection
def row_y(row):
    return (row - (SECTIONS - 1) / 2) * ROW_PITCH


def reflect(point, side):
    return point if side == "left" else (-point[0], -point[1])


def leg_width(index):
    """Fine legs take the first half of the channel, coarse legs the second."""
    return (FINE_LEG if index < 2 * SECTIONS else COARSE_LEG)[0]


def leg_x(index):
    fine = min(index, 2 * SECTIONS)
    coarse = max(index - 2 * SECTIONS, 0)
    left = fine * FINE_LEG[1] + coarse * COARSE_LEG[1] + leg_width(index) / 2
    return left - channel_width() / 2


def channel_width():
    """Outer edge to outer edge of the legs."""
    return 2 * SECTIONS * (FINE_LEG[1] + COARSE_LEG[1]) - (COARSE_LEG[1] - COARSE_LEG[0])


def outer_x():
    """Body start of slot 0 on the left."""
    channel = -channel_width() / 2 - CHANNEL_MARGIN
    return channel - HEAD_METAL[1] - (COARSE_HALF - 1) * COARSE_PITCH - COARSE.length


def start_side(section):
    """String and coarse resistor k start on the left for even k; junctions alternate sides."""
    return "left" if section % 2 == 0 else "right"


def other(side):
    return "right" if side == "left" else "left"


class Builder:
    def __init__(self, figures):
        self.figures = figures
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

    def label(self, text, point, layer="Metal1.text"):
        self.labels.append((text, (snap(point[0]), snap(point[1])), layer))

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
        layers, (rows, columns), (width_leg, _) = ((FINE_LEGS, FINE_CUTS, FINE_LEG) if kind == "fine"
                                                   else (COARSE_LEGS, COARSE_CUTS, COARSE_LEG))
        slot = (HALF if kind == "fine" else COARSE_HALF) - 1
        legs = {"left": leg_x(2 * leg), "right": leg_x(2 * leg + 1)}
        sides = {}
        for side in ("left", "right"):
            head = self.head(unit, pitch, slot, "inner", y_centre, side)
            y_stub = head[1] + (offset if side == "left" else -offset)
            x_leg = legs[side]
            sides[side] = Route(side)
            self.wire(sides[side], "Metal1", head, (head[0], y_stub), HEAD_METAL_WIDTH)
            self.wire(sides[side], "Metal1", (head[0], y_stub), (x_leg, y_stub), width)
            sides[side].vias.append(Via((x_leg, y_stub), rows * columns, "Via1", columns, width_leg))
        path = [sides["left"].vias[0].centre, (legs["left"], self.turn_y), (legs["right"], self.turn_y),
                sides["right"].vias[0].centre]
        stack = Stack(layers, path, width_leg, rows * columns, columns)
        for side in ("left", "right"):
            route.wires += sides[side].wires
            route.vias += sides[side].vias
        route.stacks.append(stack)

        # the middle tap at the electrical middle of the crossover, so that its metal splits over two steps
        if label:
            left = series_resistance(sides["left"], self.figures)
            right = series_resistance(sides["right"], self.figures)
            middle = stack_resistance(stack, self.figures)
            share = (middle + right - left) / (2 * middle)
            if not 0 < share < 1:
                raise ValueError(f"{label}: the middle of the crossover lies outside its legs")
            self.label(label, stack.point(share), "Metal2.text")
            route.tap = Tap(label, share, sides["left"], sides["right"], stack)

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


def plan(figures=None):
    """Place every unit and draw every wire; the typical kit figures place the middle taps."""
    build = Builder(figures or typical_resistance())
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
    y_edge = max(y_edge, build.turn_y + FINE_LEG[0] / 2 + RING_GAP)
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


def column(level, centre, cuts, columns, width):
    """Cuts of one via level in columns along y, and the landing they need on the metals either side."""
    rows = cuts // columns
    if rows < 1 or rows * columns != cuts:
        raise ValueError(f"{cuts} cuts do not fill {columns} columns")
    x, y = centre
    span = (rows - 1) * VIA_PITCH + VIA_SIZE
    pad = span / 2 + VIA_LANDING
    if (columns - 1) * VIA_PITCH + VIA_SIZE > width - 2 * VIA_END:
        raise ValueError(f"{columns} columns of cuts do not fit a {width} um leg")
    lower = METALS[VIAS.index(level)]
    upper = METALS[VIAS.index(level) + 1]
    shapes = [(metal, (x - width / 2, y - pad), (x + width / 2, y + pad)) for metal in (lower, upper)]
    for i in range(rows):
        for j in range(columns):
            x_cut = x + (j - (columns - 1) / 2) * VIA_PITCH
            y_cut = y + (i - (rows - 1) / 2) * VIA_PITCH
            shapes.append((level, (x_cut - VIA_SIZE / 2, y_cut - VIA_SIZE / 2),
                           (x_cut + VIA_SIZE / 2, y_cut + VIA_SIZE / 2)))
    return shapes


def via_shapes(via):
    """Metal1 landing and cuts of one via; the leg above is its stack."""
    if via.cuts < 1:
        raise ValueError(f"a landing needs a cut, not {via.cuts}")
    return column(via.level, via.centre, via.cuts, via.columns, via.width)


def stack_shapes(stack):
    """Every metal of a stack along its centre line, and the via columns that join them at both ends."""
    half = stack.width / 2
    shapes = []
    for layer in stack.layers:
        for a, b in zip(stack.path, stack.path[1:]):
            (x0, x1), (y0, y1) = sorted((a[0], b[0])), sorted((a[1], b[1]))
            shapes.append((layer, (x0 - half, y0 - half), (x1 + half, y1 + half)))
    for lower in stack.layers[:-1]:
        level = VIAS[METALS.index(lower)]
        for end in (stack.path[0], stack.path[-1]):
            shapes += column(level, end, stack.cuts, stack.columns, stack.width)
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
        for stack in route.stacks:
            shapes += stack_shapes(stack)
    for key, p0, p1 in shapes:
        top.add(gdstk.rectangle((snap(p0[0]), snap(p0[1])), (snap(p1[0]), snap(p1[1])), **layer[key]))

    for text, point, key in layout_plan.labels:
        top.add(gdstk.Label(text, point, layer=LAYERS[key][0], texttype=LAYERS[key][1]))
    for point in layout_plan.ties:
        top.add(gdstk.Reference(tie, (snap(point[0]), snap(point[1]))))
    return library


def report(layout_plan, out=sys.stdout):
    """Print the series metal of every route at the typical and the high-resistance corner, then contacts and totals."""
    tables = {"typical": typical_resistance(), "high": high_resistance()}
    print(f"series metal and vias (typical: {TYPICAL_TABLE.name}; high: {CORNER_TABLE.name}, hrhc)", file=out)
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
    print("crossover metal either side of the middle tap", file=out)
    for name, route in layout_plan.routes.items():
        if route.tap is None:
            continue
        typical, high = (tap_split(route, tables[corner]) for corner in ("typical", "high"))
        print(f"  {name:11s} {route.tap.name:5s} {typical[0]:7.3f} + {typical[1]:7.3f} ohm typical "
              f"{high[0]:7.3f} + {high[1]:7.3f} ohm high", file=out)
    bottom = layout_plan.routes["bottom"]
    print(f"  VREFL strap {series_resistance(bottom, tables['typical']):8.3f} ohm typical "
          f"{series_resistance(bottom, tables['high']):8.3f} ohm high", file=out)

    # contacts beside the metal: the extracted rppd drop their own heads, so the benches see this total
    contact = contact_figures()
    cuts = (head_cuts(FINE.width, contact[0]), head_cuts(COARSE.width, contact[0]))
    print(f"contacts, metal and total, typical (Cont {contact[1]:g} ohm a cut; {cuts[0]} cuts a fine head, {cuts[1]} "
          f"a coarse head); tap to tap adds the junction metal up to the tap labels", file=out)
    for name, value in totals(layout_plan, tables["typical"], contact).items():
        print(f"  {name:11s} {value['contacts']:8.3f} + {value['metal']:7.3f} = {value['total']:8.3f} ohm, "
              f"{value['port']:8.3f} ohm tap to tap", file=out)
    return spreads


def compare(layout_plan, netlist, out=sys.stdout):
    """The script's tap-to-tap totals beside those of an extracted netlist; the largest difference in ohm."""
    own = totals(layout_plan, typical_resistance(), contact_figures())
    extracted = extracted_resistance(netlist)
    print(f"tap to tap, script against {netlist}", file=out)
    for name, value in own.items():
        print(f"  {name:11s} {value['port']:8.3f} ohm script {extracted[name]:8.3f} ohm extracted "
              f"{value['port'] - extracted[name]:+7.3f}", file=out)
    return max(abs(value["port"] - extracted[name]) for name, value in own.items())


def plot(gds, target):
    """Resistor bodies, metal and the middle taps of the written GDS, flattened, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    top = next(cell for cell in gdstk.read_gds(gds).top_level() if cell.name == "ladder")
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(7.5, 6.0), dpi=110)
    for key, colour, alpha in (("PolyRes", "tab:red", 0.9), ("Metal1", "tab:blue", 0.35),
                               ("Metal2", "tab:green", 0.5), ("Metal5", "tab:purple", 0.6)):
        layer, datatype = LAYERS[key]
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=key))

    # mark the labels on Metal2, the middle taps
    layer, texttype = LAYERS["Metal2.text"]
    taps = [label.origin for label in top.labels if label.layer == layer and label.texttype == texttype]
    if taps:
        axes.plot(*zip(*taps), "k.", markersize=4)
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ladder: rppd bodies (red), Metal1 (blue), Metal2 (green), Metal2 to Metal5 legs (purple),\n"
                   f"middle taps (black dots); drawn layout {gds.name}", fontsize=9)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"ladder: wrote {target}")


def main():
    parser = argparse.ArgumentParser(description="draw the resistor array")
    parser.add_argument("--output", type=pathlib.Path, default=TARGET)
    parser.add_argument("--plot", type=pathlib.Path, nargs="?", const=PLOT, help="also draw the layout as a PNG")
    parser.add_argument("--extracted", type=pathlib.Path, metavar="NETLIST",
                        help="also print the tap-to-tap resistance of this extracted netlist beside the script's")
    options = parser.parse_args()

    layout_plan = plan()
    fine = sum(1 for unit in layout_plan.units if unit.name.startswith("rf"))
    coarse = sum(1 for unit in layout_plan.units if unit.name.startswith("rc"))
    dummies = sum(1 for unit in layout_plan.units if unit.name.startswith("dummy"))
    x0, y0, x1, y1 = layout_plan.outline
    print(f"ladder: {fine} fine, {coarse} coarse and {dummies} dummy units, "
          f"{x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    spreads = report(layout_plan)
    wide = [f"{kind} {corner}" for (kind, corner), spread in spreads.items() if spread >= 2.0]
    if wide:
        print(f"ladder: series metal spread is 2 ohm or more ({', '.join(wide)})")
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    draw(layout_plan).write_gds(options.output)
    print(f"ladder: wrote {options.output}")
    if options.plot:
        plot(options.output, options.plot)
    if options.extracted:
        compare(layout_plan, options.extracted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
