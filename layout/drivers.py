"""Drawn gate drivers of the switch tree"""

import argparse
import pathlib
import re
import sys

import gdstk

from layout import tree

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "build" / "gds" / "drivers.gds"
NETLIST = ROOT / "circuits" / "drivers.spice"

LAYERS = dict(tree.LAYERS, NWell=(31, 0))

# device geometry of the kit's hv PCells, per side of the gate (um)
GATE_TO_COLUMN = 0.19       # gate edge to the middle of a contact column
COLUMN_TO_EDGE = 0.15       # that middle to the Activ edge
CONT = 0.16
CONT_PITCH = 0.34
CONT_END = 0.07
ENDCAP = 0.18
PSD_SIDE, PSD_END = 0.18, 0.4
WELL = 0.62
TIE_WELL = 0.8            # NWell around its tie, 0.62 in thick oxide (NW.e1)

# rows below the lines' ends (um)
TIE = 0.78
NMOS_TOP = 2.0
GAP = 1.6
NMOS_ROW = 1.0              # tallest NMOS; the PMOS row starts a gap below it
WIRE = 0.3
VIA = 0.19
PAD = 0.32
VIA_PAD = (0.29, 0.5)

DEVICE = re.compile(r"^x(?P<kind>[pn])(?P<bit>\d)(?P<inverted>n?)\s+(?P<out>\S+)\s+(?P<gate>\S+)\s+(?P<source>\S+)\s+"
                    r"(?P<bulk>\S+)\s+sg13_hv_(?P<model>[pn])mos\s+w=(?P<w>[\d.]+)u\s+l=(?P<l>[\d.]+)u\s+ng=(?P<ng>\d+)\s*$",
                    re.IGNORECASE)


def devices(path=NETLIST):
    """w, l and ng of each inverter device, read from the netlist's own device lines."""
    found = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith("x"):
            continue
        match = DEVICE.match(line)
        if match is None:
            raise ValueError(f"drivers: cannot read device line {line!r}")
        if match["kind"] != match["model"]:
            raise ValueError(f"drivers: {line.split()[0]} is named as one type and modelled as the other")
        if match["ng"] != "1":
            raise ValueError(f"drivers: {line.split()[0]} has {match['ng']} fingers; one is drawn")
        key = (int(match["bit"]), match["inverted"] == "n", match["kind"])
        found[key] = {"w": float(match["w"]), "l": float(match["l"]), "out": match["out"], "gate": match["gate"],
                      "source": match["source"]}
    expected = {(bit, inverted, kind) for bit in range(tree.LEVELS) for inverted in (True, False) for kind in "pn"}
    if set(found) != expected:
        raise ValueError(f"drivers: expected 32 inverter devices, found {len(found)}")
    return found


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("drivers", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("drivers")

    def rect(self, layer, p0, p1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((tree.snap(p0[0]), tree.snap(p1[0])))
        y0, y1 = sorted((tree.snap(p0[1]), tree.snap(p1[1])))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, centre, size):
        (x, y), (w, h) = centre, size
        self.rect(layer, (x - w / 2, y - h / 2), (x + w / 2, y + h / 2))

    def label(self, text, point, layer):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, point, layer=number, texttype=datatype))

    def via(self, layer, metal, point):
        self.box(layer, point, (VIA, VIA))
        self.box(metal, point, VIA_PAD)


def column_x(gate_x, length, side):
    return gate_x + side * (length / 2 + GATE_TO_COLUMN)


def draw_device(drawing, gate_x, top, size, pmos):
    """One finger below `top`: Activ, gate, contact columns; returns the Activ's bottom."""
    width, length = size["w"], size["l"]
    half = length / 2 + GATE_TO_COLUMN + COLUMN_TO_EDGE
    bottom = top - width
    drawing.rect("Activ", (gate_x - half, bottom), (gate_x + half, top))
    drawing.rect("GatPoly", (gate_x - length / 2, bottom - ENDCAP), (gate_x + length / 2, top + ENDCAP))
    count = int((width - 2 * CONT_END - CONT) / CONT_PITCH) + 1
    first = (top + bottom) / 2 - (count - 1) * CONT_PITCH / 2
    for side in (-1, 1):
        x = column_x(gate_x, length, side)
        drawing.rect("Metal1", (x - CONT / 2, bottom), (x + CONT / 2, top))
        for index in range(count):
            drawing.box("Cont", (x, first + index * CONT_PITCH), (CONT, CONT))
    if pmos:
        drawing.rect("pSD", (gate_x - half - PSD_SIDE, bottom - PSD_END), (gate_x + half + PSD_SIDE, top + PSD_END))
    return bottom


def draw_inverter(drawing, gate_x, drain_side, rows, sizes, name):
    """NMOS over PMOS on one gate line; drains joined on Metal1, sources to the rails, gate pad in the gap."""
    top, y_gap, p_top, vss_y, vdd_y = rows
    n, p = sizes["n"], sizes["p"]
    n_bottom = draw_device(drawing, gate_x, top, n, False)
    p_bottom = draw_device(drawing, gate_x, p_top, p, True)
    drawing.rect("GatPoly", (gate_x - p["l"] / 2, p_top), (gate_x + p["l"] / 2, n_bottom))

    # drains joined, sources to their rails
    n_drain, p_drain = column_x(gate_x, n["l"], drain_side), column_x(gate_x, p["l"], drain_side)
    x0, x1 = sorted((n_drain, p_drain))
    drawing.rect("Metal1", (x0 - CONT / 2, p_top - 0.2), (x1 + CONT / 2, n_bottom + 0.2))
    n_source, p_source = column_x(gate_x, n["l"], -drain_side), column_x(gate_x, p["l"], -drain_side)
    drawing.rect("Metal1", (n_source - CONT / 2, top - 0.1), (n_source + CONT / 2, vss_y))
    drawing.rect("Metal1", (p_source - CONT / 2, vdd_y), (p_source + CONT / 2, p_bottom + 0.1))

    # gate pad on the source side, in the gap
    pad_x = gate_x - drain_side * 0.5
    tab = sorted((gate_x, pad_x - drain_side * 0.15))
    drawing.rect("GatPoly", (tab[0], y_gap - 0.15), (tab[1], y_gap + 0.15))
    drawing.box("Cont", (pad_x, y_gap), (CONT, CONT))
    drawing.box("Metal1", (pad_x, y_gap), (PAD, PAD))
    return n_drain, pad_x


def draw_tie(drawing, x0, x1, y0, p_type):
    drawing.rect("Activ", (x0, y0), (x1, y0 + TIE))
    if p_type:
        drawing.rect("pSD", (x0 - 0.03, y0 - 0.03), (x1 + 0.03, y0 + TIE + 0.03))
    drawing.rect("Metal1", (x0, y0 + 0.09), (x1, y0 + TIE - 0.09))
    count = int((x1 - x0 - 0.28) / 0.36) + 1
    start = x0 + (x1 - x0 - (count - 1) * 0.36) / 2
    for index in range(count):
        drawing.box("Cont", (start + index * 0.36, y0 + TIE / 2), (CONT, CONT))


def draw(pins, sizes):
    """One inverter pair a bit, each pair's drains under the ends of its two gate lines."""
    drawing = Drawing()
    line_top = min(y for _, y in pins.values())
    vss_y = line_top - 0.5 - TIE / 2
    n_top = line_top - NMOS_TOP
    y_gap = n_top - NMOS_ROW - GAP / 2
    p_top = n_top - NMOS_ROW - GAP
    tallest = max(size["w"] for key, size in sizes.items() if key[2] == "p")
    vdd_y = p_top - tallest - 1.0 - TIE / 2
    rows = (n_top, y_gap, p_top, vss_y, vdd_y)
    xs = []
    for bit in range(tree.LEVELS):
        x_inverted, x_true = pins[f"B{bit}N"][0], pins[f"B{bit}"][0]
        side = 1 if x_true > x_inverted else -1
        pair = {}
        for inverted, x_drain, drain_side in ((True, x_inverted, side), (False, x_true, -side)):
            parts = {kind: sizes[(bit, inverted, kind)] for kind in "np"}
            gate_x = x_drain - drain_side * (parts["n"]["l"] / 2 + GATE_TO_COLUMN)
            pair[inverted] = draw_inverter(drawing, gate_x, drain_side, rows, parts, f"{bit}")
            xs += [gate_x - 1.2, gate_x + 1.2]
        (drain_n, pad_n), (drain_t, pad_t) = pair[True], pair[False]

        # outputs straight up to the lines' ends
        for x, name in ((x_inverted, f"B{bit}N"), (x_true, f"B{bit}")):
            drawing.box("Via1", (x, y_gap), (VIA, VIA))
            drawing.box("Metal1", (x, y_gap), (0.21, 0.29))
            drawing.rect("Metal2", (x - WIRE / 2, y_gap - 0.25), (x + WIRE / 2, line_top))
            drawing.label(name, (x, line_top - WIRE / 2), "Metal2.text")

        # complement into the second inverter's gate on Metal3
        drawing.via("Via2", "Metal3", (x_inverted, y_gap))
        drawing.box("Via1", (pad_t, y_gap), (VIA, VIA))
        drawing.box("Metal2", (pad_t, y_gap), VIA_PAD)
        drawing.via("Via2", "Metal3", (pad_t, y_gap))
        drawing.rect("Metal3", (min(x_inverted, pad_t), y_gap - 0.1), (max(x_inverted, pad_t), y_gap + 0.1))

        # code pin down to the bottom edge on Metal2
        drawing.box("Via1", (pad_n, y_gap), (VIA, VIA))
        bottom = vdd_y - TIE / 2 - 1.0
        drawing.rect("Metal2", (pad_n - WIRE / 2, bottom), (pad_n + WIRE / 2, y_gap + 0.25))
        drawing.label(f"D{bit}", (pad_n, bottom + WIRE / 2), "Metal2.text")

    # rails, ties, well and oxide
    x0, x1 = min(xs) - 0.5, max(xs) + 0.5
    draw_tie(drawing, x0, x1, vss_y - TIE / 2, True)
    draw_tie(drawing, x0, x1, vdd_y - TIE / 2, False)
    drawing.rect("NWell", (x0 - TIE_WELL, vdd_y - TIE / 2 - TIE_WELL), (x1 + TIE_WELL, p_top + WELL))
    drawing.rect("ThickGateOx", (x0 - TIE_WELL - 0.3, vdd_y - TIE / 2 - TIE_WELL - 0.3),
                 (x1 + TIE_WELL + 0.3, vss_y + TIE / 2 + 0.5))
    drawing.label("VSS", (x0 + 0.2, vss_y), "Metal1.text")
    drawing.label("VDD", (x0 + 0.2, vdd_y), "Metal1.text")
    return drawing.library


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the tree's gate drivers")
    parser.add_argument("--output", type=pathlib.Path, default=TARGET)
    options = parser.parse_args(argv)

    sizes = devices()
    layout = tree.plan()
    tree.draw(layout)
    tree.write(draw(layout.pins, sizes), options.output, f"{len(sizes)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
