"""Devices of the drawn MOS blocks, typed out from the kit's PCell geometry

The buffer and bias scripts read their devices from the hand-written subcircuits with read_devices and draw
them with the pieces below. Each piece copies what the kit's nmosHV, pmosHV, ptap1, ntap1, rppd and cmim PCells
draw, as read once with KLayout's Python module (the shapes are listed in the tool notes, "Layout of MOS blocks").
"""

import dataclasses
import pathlib
import re

import gdstk

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "TopMetal1": (126, 0), "TopVia1": (125, 0), "PolyRes": (128, 0), "HeatRes": (52, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
    "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")

# transistor fingers (um)
GATE_TO_COLUMN = 0.19       # gate edge to the middle of a contact column
COLUMN_TO_EDGE = 0.15       # that middle to the Activ edge
CONT = 0.16
CONT_PITCH = 0.34
CONT_END = 0.07             # Activ and GatPoly beyond a contact
COLUMN = 0.16               # Metal1 over a contact column
ENDCAP = 0.18
PSD_SIDE, PSD_END = 0.18, 0.4
WELL = 0.62                 # NWell beyond a PMOS's Activ, as pmosHV draws it
GATE_BAR = 0.30             # poly bar joining the fingers, a contact wide with its enclosure
GATE_BAR_GAP = 0.25         # Activ edge to the bar: the end cap and Metal1 0.18 apart from the columns

# vias and pads
VIA = 0.19
VIA_PAD = 0.29              # Metal1 to Metal5 around a via, 0.05 each side
WIRE = 0.3

# ties
TIE = 0.78
TIE_CONT_PITCH = 0.36
NTAP_WELL = 0.24            # NWell beyond an ntap's Activ, as ntap1 draws it

# rppd: heads and implants about a straight body from (0, 0) to (w, l)
RPPD_HEAD = 0.43
RPPD_CONT = (0.20, 0.36)    # contact bar from the body's end
RPPD_METAL = (0.13, 0.43)
RPPD_SIDE = 0.18            # pSD and EXTBlock beyond the body's sides
RPPD_END = 0.61
RPPD_SALBLOCK = 0.2

# cap_cmim
MIM_METAL5 = 0.6            # Metal5 beyond the MIM
MIM_TOP = 0.04              # TopMetal1 beyond the MIM
VMIM = 0.42
VMIM_PITCH = 1.26
VMIM_START = 0.38

DEVICE = re.compile(r"^(?P<name>x\w+)\s+(?P<nets>(?:\S+\s+)+?)(?P<model>sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim)"
                    r"\s+(?P<params>.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.]+)u?\b")
PORTS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}


class LayoutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    w: float
    l: float
    ng: int = 1

    @property
    def finger(self):
        return self.w / self.ng


def read_devices(path, subckt):
    """Every device line of one subcircuit, by instance name; a line that is not understood is an error."""
    devices = {}
    inside = False
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = DEVICE.match(line.strip())
        if match is None or line.strip().startswith("+"):
            raise LayoutError(f"{path}:{number}: cannot read device line {line!r}")
        model = match["model"].lower()
        nets = tuple(match["nets"].split())
        if len(nets) != PORTS[model]:
            raise LayoutError(f"{path}:{number}: {match['name']} has {len(nets)} nets, {model} has {PORTS[model]}")
        params = dict((key.lower(), float(value)) for key, value in PARAMETER.findall(match["params"]))
        if "m" in params:
            raise LayoutError(f"{path}:{number}: {match['name']} has m=, which the drawing does not repeat")
        if not {"w", "l"} <= set(params):
            raise LayoutError(f"{path}:{number}: {match['name']} has no w or l")
        devices[match["name"]] = Device(match["name"], model, nets, params["w"], params["l"], int(params.get("ng", 1)))
    if not devices:
        raise LayoutError(f"{path}: no devices in subcircuit {subckt}")
    return devices


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One flat top cell named after the block."""

    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, p0, p1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(p0[0]), snap(p1[0])))
        y0, y1 = sorted((snap(p0[1]), snap(p1[1])))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, centre, size):
        (x, y), (w, h) = centre, size
        self.rect(layer, (x - w / 2, y - h / 2), (x + w / 2, y + h / 2))

    def label(self, text, point, layer):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, point, layer=number, texttype=datatype))

    def wire(self, layer, start, end, width=WIRE):
        """A straight wire, horizontal or vertical, with square ends half its width past each point."""
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        self.rect(layer, (min(x0, x1) - half, min(y0, y1) - half), (max(x0, x1) + half, max(y0, y1) + half))

    def via(self, point, bottom="Metal1", top="Metal2", pad=(VIA_PAD, VIA_PAD)):
        """Vias from one metal up to another at a point, with a pad on each metal between."""
        low, high = METALS.index(bottom), METALS.index(top)
        if high <= low:
            raise LayoutError(f"a via goes up, not from {bottom} to {top}")
        for index in range(low, high):
            self.box(VIAS[index], point, (VIA, VIA))
            self.box(METALS[index], point, pad)
            self.box(METALS[index + 1], point, pad)

    def bounds(self, layers=None):
        boxes = [polygon.bounding_box() for polygon in self.cell.polygons
                 if layers is None or (polygon.layer, polygon.datatype) in [LAYERS[name] for name in layers]]
        return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
                max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))

    def write(self, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(path)


@dataclasses.dataclass
class Row:
    """One drawn row of fingers: gate centres, contact-column centres (one more than the gates) and the Activ."""
    gates: list
    columns: list
    left: float
    right: float
    bottom: float
    top: float
    length: float
    pmos: bool
    lengths: list = None    # one length a gate, for a row of fingers of several lengths


def pitch(length):
    return length + 2 * GATE_TO_COLUMN


def row_width(length, fingers):
    return 2 * COLUMN_TO_EDGE + fingers * pitch(length)


def fingers(drawing, x0, y0, width, length, count, pmos):
    """`count` fingers of one width side by side on one Activ from (x0, y0), every second column shared.

    Draws Activ, GatPoly with its end caps, the contacts and Metal1 of each column, and pSD for a PMOS. The
    gates, columns, well and ThickGateOx are the caller's: fingers of several devices share an Activ when the
    caller places rows end to end."""
    return fingers_of(drawing, x0, y0, width, [length] * count, pmos)


def fingers_of(drawing, x0, y0, width, lengths, pmos):
    """Fingers of one width and each its own length side by side on one Activ, as fingers() draws them."""
    if width < 0.3 or min(lengths) < (0.4 if pmos else 0.45):
        raise LayoutError(f"finger {width} by {min(lengths)} um is under the kit's least size")
    columns = [x0 + COLUMN_TO_EDGE]
    for length in lengths:
        columns.append(columns[-1] + pitch(length))
    right = columns[-1] + COLUMN_TO_EDGE
    top = y0 + width
    drawing.rect("Activ", (x0, y0), (right, top))
    gates = [(a + b) / 2 for a, b in zip(columns, columns[1:])]
    for x, length in zip(gates, lengths):
        drawing.rect("GatPoly", (x - length / 2, y0 - ENDCAP), (x + length / 2, top + ENDCAP))
    contacts = int((width - 2 * CONT_END - CONT) / CONT_PITCH) + 1
    first = (y0 + top) / 2 - (contacts - 1) * CONT_PITCH / 2
    for x in columns:
        drawing.rect("Metal1", (x - COLUMN / 2, y0), (x + COLUMN / 2, top))
        for index in range(contacts):
            drawing.box("Cont", (x, first + index * CONT_PITCH), (CONT, CONT))
    if pmos:
        drawing.rect("pSD", (x0 - PSD_SIDE, y0 - PSD_END), (right + PSD_SIDE, top + PSD_END))
    return Row(gates, columns, x0, right, y0, top, max(lengths), pmos, list(lengths))


def gate_bar(drawing, row, gates, side, metal_top="Metal1"):
    """A poly bar above (side 1) or below (side -1) the Activ joining the listed gates, with a contact on each
    gate and Metal1 along the bar; returns the bar's centre line y."""
    xs = [row.gates[index] for index in gates]
    halves = [(row.lengths[index] if row.lengths else row.length) / 2 for index in gates]
    edge = row.top if side > 0 else row.bottom
    y = edge + side * (GATE_BAR_GAP + GATE_BAR / 2)
    for x, half in zip(xs, halves):
        y0, y1 = sorted((edge + side * ENDCAP, y))
        drawing.rect("GatPoly", (x - half, y0), (x + half, y1))
    low, high = xs.index(min(xs)), xs.index(max(xs))
    drawing.rect("GatPoly", (xs[low] - halves[low], y - GATE_BAR / 2), (xs[high] + halves[high], y + GATE_BAR / 2))
    for x in xs:
        drawing.box("Cont", (x, y), (CONT, CONT))
    drawing.rect("Metal1", (xs[low] - max(halves[low], 0.15), y - GATE_BAR / 2),
                 (xs[high] + max(halves[high], 0.15), y + GATE_BAR / 2))
    return y


def join_columns(drawing, row, columns, y, metal="Metal2", width=WIRE):
    """Metal1 of the listed columns run to height y, where a via each lands on a horizontal wire of `metal`."""
    xs = [row.columns[index] for index in columns]
    for x in xs:
        if y < row.bottom:
            drawing.rect("Metal1", (x - COLUMN / 2, y - VIA_PAD / 2), (x + COLUMN / 2, row.bottom))
        elif y > row.top:
            drawing.rect("Metal1", (x - COLUMN / 2, row.top), (x + COLUMN / 2, y + VIA_PAD / 2))
        if metal != "Metal1":
            drawing.via((x, y), "Metal1", metal)
    drawing.wire(metal, (min(xs), y), (max(xs), y), width)


def tie(drawing, x0, x1, y0, p_type):
    """A horizontal substrate (ptap, p_type) or well (ntap) strip from y0, TIE tall, with Metal1 over it.
    The NWell around an ntap is the caller's, at least NTAP_WELL beyond its Activ."""
    drawing.rect("Activ", (x0, y0), (x1, y0 + TIE))
    if p_type:
        drawing.rect("pSD", (x0 - 0.03, y0 - 0.03), (x1 + 0.03, y0 + TIE + 0.03))
    drawing.rect("Metal1", (x0, y0 + 0.09), (x1, y0 + TIE - 0.09))
    count = int((x1 - x0 - 2 * CONT_END - CONT) / TIE_CONT_PITCH) + 1
    start = snap(x0 + (x1 - x0 - (count - 1) * TIE_CONT_PITCH) / 2)
    for index in range(count):
        drawing.box("Cont", (start + index * TIE_CONT_PITCH, y0 + TIE / 2), (CONT, CONT))


def column_tie(drawing, x0, y0, y1, p_type):
    """A vertical tie strip from (x0, y0) to y1, TIE wide."""
    drawing.rect("Activ", (x0, y0), (x0 + TIE, y1))
    if p_type:
        drawing.rect("pSD", (x0 - 0.03, y0 - 0.03), (x0 + TIE + 0.03, y1 + 0.03))
    drawing.rect("Metal1", (x0 + 0.09, y0), (x0 + TIE - 0.09, y1))
    count = int((y1 - y0 - 2 * CONT_END - CONT) / TIE_CONT_PITCH) + 1
    start = snap(y0 + (y1 - y0 - (count - 1) * TIE_CONT_PITCH) / 2)
    for index in range(count):
        drawing.box("Cont", (x0 + TIE / 2, start + index * TIE_CONT_PITCH), (CONT, CONT))


def rppd(drawing, x0, y0, width, length):
    """A straight rppd unit, body from (x0, y0) to (x0 + width, y0 + length); returns the centres of its
    bottom and top Metal1 heads."""
    x1, y1 = x0 + width, y0 + length
    drawing.rect("PolyRes", (x0, y0), (x1, y1))
    drawing.rect("HeatRes", (x0, y0), (x1, y1))
    drawing.rect("GatPoly", (x0, y0 - RPPD_HEAD), (x1, y0))
    drawing.rect("GatPoly", (x0, y1), (x1, y1 + RPPD_HEAD))
    drawing.rect("Cont", (x0 + 0.07, y0 - RPPD_CONT[1]), (x1 - 0.07, y0 - RPPD_CONT[0]))
    drawing.rect("Cont", (x0 + 0.07, y1 + RPPD_CONT[0]), (x1 - 0.07, y1 + RPPD_CONT[1]))
    drawing.rect("Metal1", (x0 + 0.02, y0 - RPPD_METAL[1]), (x1 - 0.02, y0 - RPPD_METAL[0]))
    drawing.rect("Metal1", (x0 + 0.02, y1 + RPPD_METAL[0]), (x1 - 0.02, y1 + RPPD_METAL[1]))
    for layer in ("pSD", "EXTBlock"):
        drawing.rect(layer, (x0 - RPPD_SIDE, y0 - RPPD_END), (x1 + RPPD_SIDE, y1 + RPPD_END))
    for layer in ("SalBlock", "EXTBlock"):
        drawing.rect(layer, (x0 - RPPD_SALBLOCK, y0), (x1 + RPPD_SALBLOCK, y1))
    middle = (x0 + x1) / 2
    return (middle, y0 - sum(RPPD_METAL) / 2), (middle, y1 + sum(RPPD_METAL) / 2)


def cmim(drawing, x0, y0, width, length):
    """A cap_cmim, MIM from (x0, y0) to (x0 + width, y0 + length): Metal5 bottom plate around it, TopMetal1
    top plate over it, Vmim between. The plates' wiring is the caller's."""
    if width < 1.14 or length < 1.14 or width * length > 5625:
        raise LayoutError(f"cap_cmim {width} by {length} um is outside the kit's sizes")
    x1, y1 = x0 + width, y0 + length
    drawing.rect("MIM", (x0, y0), (x1, y1))
    drawing.rect("Metal5", (x0 - MIM_METAL5, y0 - MIM_METAL5), (x1 + MIM_METAL5, y1 + MIM_METAL5))
    drawing.rect("TopMetal1", (x0 - MIM_TOP, y0 - MIM_TOP), (x1 + MIM_TOP, y1 + MIM_TOP))
    columns = int((width - 2 * VMIM_START - VMIM) / VMIM_PITCH) + 1
    rows = int((length - 2 * VMIM_START - VMIM) / VMIM_PITCH) + 1
    for i in range(columns):
        for j in range(rows):
            x = x0 + VMIM_START + i * VMIM_PITCH
            y = y0 + VMIM_START + j * VMIM_PITCH
            drawing.rect("Vmim", (x, y), (x + VMIM, y + VMIM))


def rppd_across(drawing, x0, y0, width, length):
    """A straight rppd unit lying along x, body from (x0, y0) to (x0 + length, y0 + width), the same shapes as
    rppd turned a quarter; returns the centres of its left and right Metal1 heads."""
    x1, y1 = x0 + length, y0 + width
    drawing.rect("PolyRes", (x0, y0), (x1, y1))
    drawing.rect("HeatRes", (x0, y0), (x1, y1))
    drawing.rect("GatPoly", (x0 - RPPD_HEAD, y0), (x0, y1))
    drawing.rect("GatPoly", (x1, y0), (x1 + RPPD_HEAD, y1))
    drawing.rect("Cont", (x0 - RPPD_CONT[1], y0 + 0.07), (x0 - RPPD_CONT[0], y1 - 0.07))
    drawing.rect("Cont", (x1 + RPPD_CONT[0], y0 + 0.07), (x1 + RPPD_CONT[1], y1 - 0.07))
    drawing.rect("Metal1", (x0 - RPPD_METAL[1], y0 + 0.02), (x0 - RPPD_METAL[0], y1 - 0.02))
    drawing.rect("Metal1", (x1 + RPPD_METAL[0], y0 + 0.02), (x1 + RPPD_METAL[1], y1 - 0.02))
    for layer in ("pSD", "EXTBlock"):
        drawing.rect(layer, (x0 - RPPD_END, y0 - RPPD_SIDE), (x1 + RPPD_END, y1 + RPPD_SIDE))
    for layer in ("SalBlock", "EXTBlock"):
        drawing.rect(layer, (x0, y0 - RPPD_SALBLOCK), (x1, y1 + RPPD_SALBLOCK))
    middle = (y0 + y1) / 2
    return (x0 - sum(RPPD_METAL) / 2, middle), (x1 + sum(RPPD_METAL) / 2, middle)


def gate_tabs(drawing, row, gates, side):
    """Each listed gate run past the Activ above (side 1) or below (side -1) to a contact at its own centre under
    a Metal1 pad, with no bar between them, for long gates whose bar would crowd the end columns; returns the
    pads' centre line y."""
    edge = row.top if side > 0 else row.bottom
    y = edge + side * (GATE_BAR_GAP + GATE_BAR / 2)
    half = row.length / 2
    for index in gates:
        x = row.gates[index]
        y0, y1 = sorted((edge + side * ENDCAP, y + side * GATE_BAR / 2))
        drawing.rect("GatPoly", (x - half, y0), (x + half, y1))
        drawing.box("Cont", (x, y), (CONT, CONT))
        drawing.box("Metal1", (x, y), (GATE_BAR, GATE_BAR))
    return y
