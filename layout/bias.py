"""Drawn bias"""

import argparse
import dataclasses
import pathlib
import re
import sys

from layout import mos

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "build" / "gds" / "bias.gds"
NETLIST = ROOT / "circuits" / "bias.spice"
BLOCK = "bias"

# rows from the bottom tie up, each with the device its dummies copy; "dummy" closes a matched row, a pair
# shares the diffusion between the first's drain and the second's source, RESISTOR is drawn whole and CHAIN
# with the device after it (the chain's cut) on its end
MIRROR = ("xmn2a", "xmn2b", "xmn1", "xmn2c", "xmn2d")
PMOS_MIRROR = (("xmp1", "xmpc1"), ("xmp2", "xmpc2"), ("xmp3", "xmpc3"))
RESISTOR = "xr1"
CHAIN = tuple(f"xms1{letter}" for letter in "abcdefghij")
ROWS = (
    (False, "xmn1", ("dummy",) + MIRROR + ("dummy",)),
    (False, None, ("xmnc1", "xmnc2", ("xmn4", "xmnc4"), (RESISTOR,))),
    (False, None, ("xmn3", "xms4", "xms2", "xms3", "xmoff3", "xmoff4", "xmoff6", "xmi1n", "xmi2n")),
    (True, None, ("xmi1p", "xmi2p", "xmoff1", "xmoff2", CHAIN + ("xmoff5",))),
    (True, "xmp1", ("dummy",) + PMOS_MIRROR + ("dummy", "xmp4")),
)

# The sense node's clamp must let go of s while EN is high, so its gate is wired to ENB; the start-up
# path cannot lift the loop out of its zero-current state while the clamp conducts.
SENSE_CLAMP = "xmoff6"
SENSE_CLAMP_GATE = "ENB"

# resistor: straight units in series, joined at alternate ends so that both ends sit on one side
RESISTOR_UNITS = 6          # 23 um each for 138 um, about as tall as the cascodes when stacked
RESISTOR_PITCH = 1.85       # body to body, SalBlocks 0.45 apart (Sal.b 0.42)

# start-up chain: rows of fingers on thin Activ strips, the gates running through from row to row
CHAIN_PER_ROW = 2
CHAIN_PITCH = 1.0

# placement (um)
ISLAND_GAP = 0.4            # Activ to Activ between devices
RESISTOR_GAP = 1.0          # MOS Activ to the resistor's implant
TIE_GAP = 1.0               # tie Activ to a device's Activ
WELL_MARGIN = 1.0           # NWell beyond a PMOS Activ
OXIDE_MARGIN = 0.5          # ThickGateOx beyond the Activ of a row
WELL_CHANNEL = 4.0          # least channel between the NMOS rows and the PMOS rows, for the NWell's edge

# channels between rows: Metal1 stubs from the pins, horizontal Metal2 tracks, vertical Metal3 trunks
TRACK_PITCH = 0.52          # via pads 0.23 apart on neighbouring tracks (M2.b 0.21)
TRACK_OFFSET = 0.4          # a row's Metal1 to the nearest track
TRACK_LEAST = 0.5           # a track's least length, for Metal2 area (M2.d)
TRUNK_PITCH = 0.6
TRACK = 0.29                # as wide as a via pad, so that pads leave no notch
STUB = 0.16
RAIL_PAD = (0.29, 0.52)     # Metal2 pad of a stack onto a rail, 0.15 um2 (M2.d)

PORTS = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Pin:
    net: str
    x: float
    y: float
    side: int               # 1 when the pin leaves upwards, -1 downwards


@dataclasses.dataclass
class Placed:
    pins: list
    right: float
    activ: list             # (x0, y0, x1, y1) of every MOS Activ
    centres: dict           # device name to its gate centre


def ports(path=NETLIST, subckt=BLOCK):
    for line in pathlib.Path(path).read_text().splitlines():
        match = PORTS.match(line.strip())
        if match and match[1] == subckt:
            return match[2].split()
    raise mos.LayoutError(f"{path}: no subcircuit {subckt}")


def devices(path=NETLIST):
    """Every device of the bias with its nets; the sense clamp's gate must be the one the routing above draws."""
    found = mos.read_devices(path, BLOCK)
    drawn = [name for _, _, items in ROWS for item in items for name in (item if isinstance(item, tuple) else (item,))
             if name != "dummy"]
    if sorted(drawn) != sorted(found):
        missing = sorted(set(found) - set(drawn))
        extra = sorted(set(drawn) - set(found))
        raise mos.LayoutError(f"bias: the rows do not hold the netlist's devices (missing {missing}, unknown {extra})")
    clamp = found[SENSE_CLAMP]
    if clamp.nets[1] != SENSE_CLAMP_GATE:
        raise mos.LayoutError(f"bias: {SENSE_CLAMP}'s gate is {clamp.nets[1]} in {path}, the drawing routes it to "
                              f"{SENSE_CLAMP_GATE}")
    return found


# devices
def draw_device(drawing, device, x, y0, pmos, side):
    """One device on its own Activ, source on the left, columns leaving on `side` and the gate on the other."""
    row = mos.fingers(drawing, x, y0, device.finger, device.l, device.ng, pmos)
    drain, gate, source = device.nets[:3]
    pins = []
    for index, column in enumerate(row.columns):
        pins.append(Pin(source if index % 2 == 0 else drain, column, row.top if side > 0 else row.bottom, side))
    y = mos.gate_bar(drawing, row, list(range(device.ng)), -side)
    pins.append(Pin(gate, row.gates[device.ng // 2], y, -side))
    return row, pins


def draw_pair(drawing, first, second, x, y0, pmos, side):
    """Two devices in series on one Activ, the first's drain and the second's source a shared column with no
    pin; returns the two finger rows and the pins."""
    if first.nets[0] != second.nets[2] or first.finger != second.finger or first.ng != 1 or second.ng != 1:
        raise mos.LayoutError(f"bias: {first.name} and {second.name} cannot share a diffusion")
    left = mos.fingers(drawing, x, y0, first.finger, first.l, 1, pmos)
    right = mos.fingers(drawing, left.right - 2 * mos.COLUMN_TO_EDGE, y0, second.finger, second.l, 1, pmos)
    edge = left.top if side > 0 else left.bottom
    pins = [Pin(first.nets[2], left.columns[0], edge, side), Pin(second.nets[0], right.columns[-1], edge, side)]
    for row, device in ((left, first), (right, second)):
        y = mos.gate_bar(drawing, row, [0], -side)
        pins.append(Pin(device.nets[1], row.gates[0], y, -side))
    return left, right, pins


def draw_dummy(drawing, unit, x, y0, pmos, side, rail):
    """A unit with gate, source and drain on the rail, closing a matched row."""
    row = mos.fingers(drawing, x, y0, unit.finger, unit.l, unit.ng, pmos)
    y = mos.gate_bar(drawing, row, list(range(unit.ng)), side)
    edge = row.top if side > 0 else row.bottom
    for column in row.columns:
        drawing.rect("Metal1", (column - mos.COLUMN / 2, edge), (column + mos.COLUMN / 2, y))
    drawing.rect("Metal1", (row.columns[0] - mos.COLUMN / 2, y - mos.GATE_BAR / 2),
                 (row.columns[-1] + mos.COLUMN / 2, y + mos.GATE_BAR / 2))
    return row, [Pin(rail, row.columns[0], y, side)]


def draw_resistor(drawing, device, x, y0):
    """The resistor as straight units stacked upwards, its first terminal leaving the bottom unit downwards and
    its second the top unit upwards, both at the left heads."""
    if RESISTOR_UNITS % 2:
        raise mos.LayoutError("bias: the resistor needs an even number of units to end on the side it starts")
    length = mos.snap(device.l / RESISTOR_UNITS)
    if abs(length * RESISTOR_UNITS - device.l) > 0.01 * device.l:
        raise mos.LayoutError(f"bias: {RESISTOR_UNITS} units of {length} um miss the resistor's {device.l} um")
    body = x + mos.RPPD_END
    heads = [mos.rppd_across(drawing, body, y0 + unit * RESISTOR_PITCH, device.w, length)
             for unit in range(RESISTOR_UNITS)]
    for unit in range(RESISTOR_UNITS - 1):
        side = 1 if unit % 2 == 0 else 0
        (hx, y_low), (_, y_high) = heads[unit][side], heads[unit + 1][side]
        width = mos.RPPD_METAL[1] - mos.RPPD_METAL[0]
        drawing.rect("Metal1", (hx - width / 2, y_low), (hx + width / 2, y_high))
    first, second = device.nets[:2]
    (x_bottom, y_bottom), (x_top, y_top) = heads[0][0], heads[-1][0]
    pins = [Pin(first, x_bottom, y_bottom, -1), Pin(second, x_top, y_top, 1)]
    return body + length + mos.RPPD_END, pins


def draw_chain(drawing, chain, tail, x, y0):
    """PMOS in series on rows of thin Activ, each row turning back on the one below through a Metal1 link at
    its end; the gates run through every row and end in tabs under the bottom row. The chain's last device
    sits at the bottom row's right end, where the tail device continues the Activ from the chain's end; the
    chain's first terminal leaves the top row's left column upwards."""
    first = chain[0]
    if any(device.w != first.w or device.l != first.l or device.ng != 1 for device in chain):
        raise mos.LayoutError("bias: the start-up chain's devices differ in size or have fingers")
    if any(device.nets[1] != first.nets[1] for device in chain):
        raise mos.LayoutError("bias: the start-up chain's gates are not on one net")
    if any(a.nets[0] != b.nets[2] for a, b in zip(chain, chain[1:])):
        raise mos.LayoutError("bias: the start-up chain's devices are not in series in the netlist's order")
    if tail.nets[2] != chain[-1].nets[0] or tail.finger != first.w or tail.ng != 1:
        raise mos.LayoutError(f"bias: {tail.name} does not continue the start-up chain")
    rows_count = -(-len(chain) // CHAIN_PER_ROW)
    if rows_count % 2 == 0 or len(chain) % CHAIN_PER_ROW:
        raise mos.LayoutError("bias: the start-up chain must fill an odd number of rows")
    rows = [mos.fingers(drawing, x, y0 + index * CHAIN_PITCH, first.w, first.l, CHAIN_PER_ROW, True)
            for index in range(rows_count)]

    # gates through the gaps between rows
    for lower, upper in zip(rows, rows[1:]):
        for gate in lower.gates:
            drawing.rect("GatPoly", (gate - first.l / 2, lower.top), (gate + first.l / 2, upper.bottom))

    # inner columns grown for Metal1 area, end columns linked to the next row in turn
    for index, row in enumerate(rows):
        for column in row.columns[1:-1]:
            drawing.rect("Metal1", (column - mos.COLUMN / 2, row.bottom - 0.05), (column + mos.COLUMN / 2, row.top + 0.05))
        if index + 1 < len(rows):
            column = row.columns[0] if index % 2 == 0 else row.columns[-1]
            drawing.rect("Metal1", (column - mos.COLUMN / 2, row.bottom), (column + mos.COLUMN / 2, rows[index + 1].top))

    # the tail on from the bottom row's last column
    bottom = rows[0]
    end = mos.fingers(drawing, bottom.right - 2 * mos.COLUMN_TO_EDGE, y0, tail.finger, tail.l, 1, True)
    shared = bottom.columns[-1]
    drawing.rect("Metal1", (shared - mos.COLUMN / 2, bottom.bottom - 0.05), (shared + mos.COLUMN / 2, bottom.top + 0.05))
    y_bar = mos.gate_bar(drawing, end, [0], -1)

    y = mos.gate_tabs(drawing, bottom, list(range(CHAIN_PER_ROW)), -1)
    pins = [Pin(first.nets[1], gate, y, -1) for gate in bottom.gates]
    pins.append(Pin(first.nets[2], rows[-1].columns[0], rows[-1].top, 1))
    pins.append(Pin(tail.nets[1], end.gates[0], y_bar, -1))
    pins.append(Pin(tail.nets[0], end.columns[-1], end.top, 1))
    activ = [(row.left, row.bottom, row.right, row.top) for row in rows + [end]]
    return end.right, pins, activ


def draw_row(drawing, found, pmos, template, items, x0, y0):
    """One row left to right; an NMOS row's columns leave downwards and its gates upwards, a PMOS row's the
    other way round."""
    side = 1 if pmos else -1
    rail = "VDD" if pmos else "VSS"
    x = x0
    placed = Placed([], x0, [], {})
    for item in items:
        if item == "dummy":
            row, pins = draw_dummy(drawing, found[template], x, y0, pmos, side, rail)
        elif isinstance(item, tuple) and len(item) == 2:
            left, row, pins = draw_pair(drawing, found[item[0]], found[item[1]], x, y0, pmos, side)
            for name, part in zip(item, (left, row)):
                placed.centres[name] = (part.gates[0], (part.bottom + part.top) / 2)
            row = dataclasses.replace(row, left=left.left)
        elif isinstance(item, tuple) and len(item) == 1:
            x += RESISTOR_GAP - ISLAND_GAP
            right, pins = draw_resistor(drawing, found[item[0]], x, y0)
            placed.pins += pins
            x = right + ISLAND_GAP
            continue
        elif isinstance(item, tuple):
            right, pins, activ = draw_chain(drawing, [found[name] for name in item[:-1]], found[item[-1]], x, y0)
            placed.pins += pins
            placed.activ += activ
            x = right + ISLAND_GAP
            continue
        else:
            row, pins = draw_device(drawing, found[item], x, y0, pmos, side)
            placed.centres[item] = (sum(row.gates) / len(row.gates), (row.bottom + row.top) / 2)
        placed.pins += pins
        placed.activ.append((row.left, row.bottom, row.right, row.top))
        x = row.right + ISLAND_GAP
    placed.right = x - ISLAND_GAP
    return placed


# routing
@dataclasses.dataclass
class Channel:
    low: float              # Metal1 top of the row below, or the bottom rail's
    high: float             # Metal1 bottom of the row above, or the top rail's
    below: list             # pins leaving the row below upwards
    above: list             # pins leaving the row above downwards
    rail: str = ""          # the net of a rail that bounds the channel
    tracks: dict = dataclasses.field(default_factory=dict)  # (net, 0 below or 1 above) to y


def spans(pins, rail, segments, half):
    """The x extent of each net's track in one half of a channel, with the trunks that end on it."""
    extent = {}
    xs = [(pin.net, pin.x) for pin in pins if pin.net != rail]
    xs += [(segment.net, segment.x) for segment in segments if half in (segment.low, segment.high)]
    for net, x in xs:
        low, high = extent.get(net, (x, x))
        extent[net] = (min(low, x), max(high, x))
    for net, (low, high) in extent.items():
        grow = max(0.0, TRACK_LEAST - (high - low)) / 2
        extent[net] = (low - grow, high + grow)
    return extent


def pack(extent):
    """Tracks by the left-edge rule: each net on the first track whose last wire ends a track pitch before it
    starts; returns each net's track number."""
    ends = []
    order = {}
    for net, (low, high) in sorted(extent.items(), key=lambda item: (item[1][0], item[0])):
        for number, end in enumerate(ends):
            if low - end >= TRACK_PITCH:
                ends[number] = high
                order[net] = number
                break
        else:
            order[net] = len(ends)
            ends.append(high)
    return order


def channel_height(index, below, above, rail, least, segments):
    count = 0
    for half, pins in ((2 * index, below), (2 * index + 1, above)):
        order = pack(spans(pins, rail, segments, half))
        count += max(order.values()) + 1 if order else 0
    if count == 0:
        return least
    return max(least, 2 * TRACK_OFFSET + (count - 1) * TRACK_PITCH)


def metal_extent(drawing):
    x0, y0, x1, y1 = drawing.bounds(["Metal1"])
    return y0, y1


def plan_rows(found):
    """Each row drawn once at y 0 for its pins and Metal1 extent."""
    plans = []
    for pmos, template, items in ROWS:
        scratch = mos.Drawing("bias_scratch")
        placed = draw_row(scratch, found, pmos, template, items, 0.0, 0.0)
        plans.append((placed, metal_extent(scratch)))
    return plans


def groups(rows_pins):
    """Pins of each channel, bottom to top: (pins leaving the row below upwards, pins leaving the row above
    downwards, the rail's net)."""
    found = []
    for index in range(len(rows_pins) + 1):
        below = [pin for pin in rows_pins[index - 1] if pin.side > 0] if index > 0 else []
        above = [pin for pin in rows_pins[index] if pin.side < 0] if index < len(rows_pins) else []
        rail = "VSS" if index == 0 else "VDD" if index == len(rows_pins) else ""
        found.append((below, above, rail))
    return found


@dataclasses.dataclass(frozen=True)
class Segment:
    net: str
    x: float
    low: int                # half of a channel (2 a channel, the lower half first), -1 for the bottom rail
    high: int               # the same, or 2 channels for the top rail


def plan_trunks(channel_pins):
    """Metal3 trunks joining each net's tracks from one half of a channel to the next that holds the net, and
    a rail's net to its rail; each is placed where the two tracks' pins overlap in x, or at the nearer end,
    and at least a trunk pitch from every other net's trunk beside it."""
    top = 2 * len(channel_pins)
    ranges = {}
    for index, (below, above, rail) in enumerate(channel_pins):
        for half, pins in ((2 * index, below), (2 * index + 1, above)):
            for pin in pins:
                if pin.net != rail:
                    low, high = ranges.setdefault((pin.net, half), (pin.x, pin.x))
                    ranges[(pin.net, half)] = (min(low, pin.x), max(high, pin.x))
    wanted = []
    for net in sorted({net for net, _ in ranges}):
        halves = sorted(half for name, half in ranges if name == net)
        if net == "VSS":
            halves.insert(0, -1)
        if net == "VDD":
            halves.append(top)
        for low, high in zip(halves, halves[1:]):
            if low < 0:
                span = ranges[(net, high)]
                x, reach = (span[0] + span[1]) / 2, span
            elif high == top:
                span = ranges[(net, low)]
                x, reach = (span[0] + span[1]) / 2, span
            else:
                (a0, a1), (b0, b1) = ranges[(net, low)], ranges[(net, high)]
                if max(a0, b0) <= min(a1, b1):
                    reach = (max(a0, b0), min(a1, b1))
                    x = sum(reach) / 2
                else:
                    x = a1 if a1 < b0 else a0
                    reach = (x, x)
            wanted.append((net, x, reach, low, high))

    # longest first, each as near its wish as the trunks already placed allow
    placed = []
    for net, x, reach, low, high in sorted(wanted, key=lambda item: (item[3] - item[4], item[0])):
        for step in range(800):
            candidates = [mos.snap(x + sign * step * 0.05) for sign in (1, -1)]
            free = [c for c in candidates
                    if all(other.high < low or other.low > high or abs(other.x - c) >= TRUNK_PITCH
                           or (other.net == net and abs(other.x - c) < 1e-6) for other in placed)]
            if free:
                placed.append(Segment(net, free[0], low, high))
                break
        else:
            raise mos.LayoutError(f"bias: no room for a trunk of {net}")
    return placed


def draw(path=NETLIST):
    """The bias drawn from its netlist; returns the drawing and each device's gate centre."""
    found = devices(path)
    drawing = mos.Drawing(BLOCK)
    plans = plan_rows(found)
    planned = groups([placed.pins for placed, _ in plans])
    segments = plan_trunks(planned)

    # rows stacked over the bottom tie, each channel as tall as its tracks
    x0 = mos.TIE + TIE_GAP
    bottom_tie = 0.0
    rail_top = bottom_tie + mos.TIE - 0.09
    offsets = []
    level = rail_top
    for index, (placed, (low, high)) in enumerate(plans):
        below, above, rail = planned[index]
        least = WELL_CHANNEL if index > 0 and ROWS[index][0] and not ROWS[index - 1][0] else 1.0
        offsets.append(level + channel_height(index, below, above, rail, least, segments) - low)
        level = offsets[-1] + high
    below, above, rail = planned[-1]
    top_rail = level + channel_height(len(plans), below, above, rail, 1.0, segments)

    rows = [draw_row(drawing, found, pmos, template, items, x0, offset)
            for (pmos, template, items), offset in zip(ROWS, offsets)]
    nmos_rows = [row for row, (pmos, _, _) in zip(rows, ROWS) if not pmos]
    pmos_rows = [row for row, (pmos, _, _) in zip(rows, ROWS) if pmos]
    right = max(row.right for row in rows)

    # oxide over each row's MOS, pSD over each PMOS row, NWell over the PMOS rows and the top tie
    for row, (pmos, _, _) in zip(rows, ROWS):
        if not row.activ:
            continue
        xs = [a[0] for a in row.activ] + [a[2] for a in row.activ]
        ys = [a[1] for a in row.activ] + [a[3] for a in row.activ]
        drawing.rect("ThickGateOx", (min(xs) - OXIDE_MARGIN, min(ys) - OXIDE_MARGIN),
                     (max(xs) + OXIDE_MARGIN, max(ys) + OXIDE_MARGIN))
        if pmos:
            drawing.rect("pSD", (min(xs) - mos.PSD_SIDE, min(ys) - mos.PSD_END),
                         (max(xs) + mos.PSD_SIDE, max(ys) + mos.PSD_END))
    p_activ = [a for row in pmos_rows for a in row.activ]
    well_left = min(a[0] for a in p_activ) - WELL_MARGIN
    well_right = max(a[2] for a in p_activ) + WELL_MARGIN
    well_bottom = min(a[1] for a in p_activ) - WELL_MARGIN
    top_tie = top_rail - 0.09
    mos.tie(drawing, well_left + WELL_MARGIN, well_right - WELL_MARGIN, top_tie, False)
    drawing.rect("NWell", (well_left, well_bottom), (well_right, top_tie + mos.TIE + WELL_MARGIN))

    # substrate ties: a strip under the NMOS rows and a column at each side, up to the NMOS rows' top
    n_top = max(a[3] for row in nmos_rows for a in row.activ)
    tie_right = right + TIE_GAP
    mos.tie(drawing, 0.0, tie_right + mos.TIE, bottom_tie, True)
    tie_top = min(n_top + TIE_GAP, well_bottom - TIE_GAP)
    for x in (0.0, tie_right):
        mos.column_tie(drawing, x, bottom_tie + mos.TIE, tie_top, True)
        drawing.rect("Metal1", (x + 0.09, bottom_tie + 0.5), (x + mos.TIE - 0.09, bottom_tie + mos.TIE + 0.5))

    # channels between the rows
    channels = []
    for index, (below, above, rail) in enumerate(groups([row.pins for row in rows])):
        low = offsets[index - 1] + plans[index - 1][1][1] if index > 0 else rail_top
        high = offsets[index] + plans[index][1][0] if index < len(rows) else top_rail
        channels.append(Channel(low, high, below, above, rail))
    route(drawing, channels, segments)

    # port labels on their tracks or rails
    for net in ports(path):
        label_port(drawing, channels, net, rail_top, top_rail, x0)

    centres = {name: centre for row in rows for name, centre in row.centres.items()}
    shift = move_to_origin(drawing)
    centres = {name: (x - shift[0], y - shift[1]) for name, (x, y) in centres.items()}
    return drawing, centres


def route(drawing, channels, segments):
    """Metal2 tracks packed in each half of each channel, Metal1 stubs from the pins to them, and the Metal3
    trunks between them and onto the rails."""
    heights = {}
    for index, channel in enumerate(channels):
        for half, pins, start, step in ((2 * index, channel.below, channel.low + TRACK_OFFSET, TRACK_PITCH),
                                        (2 * index + 1, channel.above, channel.high - TRACK_OFFSET, -TRACK_PITCH)):
            extent = spans(pins, channel.rail, segments, half)
            for net, number in pack(extent).items():
                y = start + number * step
                heights[(net, half)] = y
                channel.tracks[(net, half % 2)] = y
                drawing.wire("Metal2", (extent[net][0], y), (extent[net][1], y), TRACK)
            for pin in pins:
                if pin.net == channel.rail:
                    end = channel.low - 0.1 if pin.side < 0 else channel.high + 0.1
                    drawing.rect("Metal1", (pin.x - STUB / 2, pin.y), (pin.x + STUB / 2, end))
                    continue
                y = heights[(pin.net, half)]
                drawing.rect("Metal1", (pin.x - STUB / 2, pin.y), (pin.x + STUB / 2, y))
                drawing.via((pin.x, y), "Metal1", "Metal2")

    top = 2 * len(channels)
    rails = {-1: channels[0].low - 0.3, top: channels[-1].high + 0.3}
    for segment in segments:
        ends = []
        for half in (segment.low, segment.high):
            if half in rails:
                ends.append(rails[half])
                drawing.via((segment.x, rails[half]), "Metal1", "Metal3", pad=RAIL_PAD)
            else:
                ends.append(heights[(segment.net, half)])
                drawing.via((segment.x, ends[-1]), "Metal2", "Metal3")
        drawing.wire("Metal3", (segment.x, ends[0]), (segment.x, ends[1]))


def label_port(drawing, channels, net, rail_bottom, rail_top, x0):
    if net == "VSS":
        drawing.label(net, (x0, rail_bottom - 0.3), "Metal1.text")
        return
    if net == "VDD":
        drawing.label(net, (x0 + 2.0, rail_top + 0.3), "Metal1.text")
        return
    for channel in channels:
        for half, pins in ((0, channel.below), (1, channel.above)):
            if (net, half) in channel.tracks:
                x = min(pin.x for pin in pins if pin.net == net)
                drawing.label(net, (x, channel.tracks[(net, half)]), "Metal2.text")
                return
    raise mos.LayoutError(f"bias: port {net} has no track to carry its label")


def move_to_origin(drawing):
    x0, y0, _, _ = drawing.bounds()
    for polygon in drawing.cell.polygons:
        polygon.translate(-x0, -y0)
    for label in drawing.cell.labels:
        label.origin = (label.origin[0] - x0, label.origin[1] - y0)
    return x0, y0


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the bias from its netlist")
    parser.add_argument("--output", type=pathlib.Path, default=TARGET)
    options = parser.parse_args(argv)

    print(f"bias: reading {NETLIST.relative_to(ROOT)}")
    drawing, centres = draw()
    x0, y0, x1, y1 = drawing.bounds()
    print(f"bias: {len(devices())} devices, bounding box {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    drawing.write(options.output)
    print(f"bias: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
