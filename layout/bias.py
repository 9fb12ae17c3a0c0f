"""Drawn bias"""

import argparse
import dataclasses
import pathlib
import re
import statistics
import sys

from layout import mos

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "build" / "gds" / "bias.gds"
NETLIST = ROOT / "circuits" / "bias.spice"
BLOCK = "bias"

# rows from the bottom tie up; "dummy" closes a matched row, a tuple is the resistor or the start-up chain
MIRROR = ("xmn2a", "xmn2b", "xmn1", "xmn2c", "xmn2d")
PMOS_MIRROR = ("xmp1", "xmp2", "xmp3")
CHAIN = tuple(f"xms1{letter}" for letter in "abcdefghij")
ROWS = (
    (False, (("xr1",),)),
    (False, ("dummy",) + MIRROR + ("dummy",)),
    (False, ("xmnc1", "xmnc2", "xmnc4", "xmn4", "xmn3", "xms4", "xms2", "xms3", "xmoff3", "xmoff4", "xmoff6",
             "xmi1n", "xmi2n")),
    (True, ("dummy",) + PMOS_MIRROR + ("dummy", "xmpc1", "xmpc2", "xmpc3", "xmp4")),
    (True, (CHAIN, "xmoff5", "xmi1p", "xmi2p", "xmoff1", "xmoff2")),
)

# The sense node's clamp must let go of s while EN is high, so its gate is wired to ENB; the start-up
# path cannot lift the loop out of its zero-current state while the clamp conducts.
SENSE_CLAMP = "xmoff6"
SENSE_CLAMP_GATE = "ENB"

# resistor: straight units in series, joined at alternate ends so that both ends sit on one side
RESISTOR_UNITS = 4          # 34.5 um each for 138 um, about as long as the mirror row
RESISTOR_PITCH = 2.0        # body to body, SalBlocks 0.6 apart (Sal.b 0.42)

# start-up chain: rows of fingers on thin Activ strips, the gates running through from row to row
CHAIN_PER_ROW = 2
CHAIN_PITCH = 1.0

# placement (um)
ISLAND_GAP = 0.4            # Activ to Activ between devices
TIE_GAP = 1.0               # tie Activ to a device's Activ
WELL_MARGIN = 1.0           # NWell beyond a PMOS Activ
OXIDE_MARGIN = 0.5          # ThickGateOx beyond the Activ of a row
WELL_CHANNEL = 4.0          # least channel between the NMOS rows and the PMOS rows, for the NWell's edge

# channels between rows: Metal1 stubs from the pins, horizontal Metal2 tracks, vertical Metal3 trunks
TRACK_PITCH = 0.55
TRACK_OFFSET = 0.45         # a row's Metal1 to the nearest track
TRACK_LEAST = 0.5           # a track's least length, for Metal2 area (M2.d)
TRUNK_PITCH = 0.6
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
    """Every device of the bias with its nets, the sense clamp's gate taken from the routing choice above."""
    found = mos.read_devices(path, BLOCK)
    drawn = [name for _, items in ROWS for item in items for name in (item if isinstance(item, tuple) else (item,))
             if name != "dummy"]
    if sorted(drawn) != sorted(found):
        missing = sorted(set(found) - set(drawn))
        extra = sorted(set(drawn) - set(found))
        raise mos.LayoutError(f"bias: the rows do not hold the netlist's devices (missing {missing}, unknown {extra})")
    clamp = found[SENSE_CLAMP]
    nets = (clamp.nets[0], SENSE_CLAMP_GATE) + clamp.nets[2:]
    found[SENSE_CLAMP] = dataclasses.replace(clamp, nets=nets)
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
    """The resistor as straight units stacked upwards, its first terminal leaving the top unit upwards and its
    second the bottom unit downwards, both at the left heads."""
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
    pins = [Pin(first, x_top, y_top, 1), Pin(second, x_bottom, y_bottom, -1)]
    return body + length + mos.RPPD_END, pins


def draw_chain(drawing, chain, x, y0):
    """PMOS in series on rows of thin Activ, each row turning back on the one below through a Metal1 link at
    its end; the gates run through every row and end in tabs under the bottom row. The chain starts at the
    bottom row's left column (leaving downwards) and ends at the top row's last column (leaving upwards)."""
    first = chain[0]
    if any(device.w != first.w or device.l != first.l or device.ng != 1 for device in chain):
        raise mos.LayoutError("bias: the start-up chain's devices differ in size or have fingers")
    if any(device.nets[1] != first.nets[1] for device in chain):
        raise mos.LayoutError("bias: the start-up chain's gates are not on one net")
    if any(a.nets[0] != b.nets[2] for a, b in zip(chain, chain[1:])):
        raise mos.LayoutError("bias: the start-up chain's devices are not in series in the netlist's order")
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
            column = row.columns[-1] if index % 2 == 0 else row.columns[0]
            drawing.rect("Metal1", (column - mos.COLUMN / 2, row.bottom), (column + mos.COLUMN / 2, rows[index + 1].top))

    y = mos.gate_tabs(drawing, rows[0], list(range(CHAIN_PER_ROW)), -1)
    pins = [Pin(first.nets[1], gate, y, -1) for gate in rows[0].gates]
    pins.append(Pin(first.nets[2], rows[0].columns[0], rows[0].bottom, -1))
    pins.append(Pin(chain[-1].nets[0], rows[-1].columns[-1], rows[-1].top, 1))
    activ = [(row.left, row.bottom, row.right, row.top) for row in rows]
    return rows[0].right, pins, activ


def draw_row(drawing, found, pmos, items, x0, y0):
    """One row left to right; an NMOS row's columns leave downwards and its gates upwards, a PMOS row's the
    other way round."""
    side = 1 if pmos else -1
    rail = "VDD" if pmos else "VSS"
    matched = [found[item] for item in items if isinstance(item, str) and item != "dummy"]
    x = x0
    placed = Placed([], x0, [], {})
    for item in items:
        if item == "dummy":
            row, pins = draw_dummy(drawing, matched[0], x, y0, pmos, side, rail)
        elif isinstance(item, tuple) and len(item) == 1:
            right, pins = draw_resistor(drawing, found[item[0]], x, y0)
            placed.pins += pins
            x = right + ISLAND_GAP
            continue
        elif isinstance(item, tuple):
            right, pins, activ = draw_chain(drawing, [found[name] for name in item], x, y0)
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
    tracks: dict = dataclasses.field(default_factory=dict)  # (net, half) to y


def spans(pins, rail, trunks):
    """The x extent of each net's track in one half of a channel, its trunk included."""
    extent = {}
    for pin in pins:
        if pin.net == rail:
            continue
        low, high = extent.get(pin.net, (pin.x, pin.x))
        extent[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, (low, high) in extent.items():
        if net in trunks:
            low, high = min(low, trunks[net]), max(high, trunks[net])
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


def channel_height(below, above, rail, least, trunks):
    count = 0
    for pins in (below, above):
        order = pack(spans(pins, rail, trunks))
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
    for pmos, items in ROWS:
        scratch = mos.Drawing("bias_scratch")
        placed = draw_row(scratch, found, pmos, items, 0.0, 0.0)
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


def place_trunks(channel_pins):
    """A trunk for every net with tracks in more than one half of a channel, and for a rail's net with any
    track, near the middle of its pins."""
    halves = {}
    for below, above, rail in channel_pins:
        for pins in (below, above):
            for net in {pin.net for pin in pins if pin.net != rail}:
                halves[net] = halves.get(net, 0) + 1
    wanted = {}
    for net, count in halves.items():
        if count > 1 or net in ("VSS", "VDD"):
            xs = [pin.x for below, above, _ in channel_pins for pin in below + above if pin.net == net]
            wanted[net] = statistics.median(xs)
    return spread(wanted)


def draw(path=NETLIST):
    """The bias drawn from its netlist; returns the drawing and each device's gate centre."""
    found = devices(path)
    drawing = mos.Drawing(BLOCK)
    plans = plan_rows(found)
    trunks = place_trunks(groups([placed.pins for placed, _ in plans]))

    # rows stacked over the bottom tie, each channel as tall as its tracks
    x0 = mos.TIE + TIE_GAP
    bottom_tie = 0.0
    rail_top = bottom_tie + mos.TIE - 0.09
    offsets = []
    level = rail_top
    planned = groups([placed.pins for placed, _ in plans])
    for index, (placed, (low, high)) in enumerate(plans):
        below, above, rail = planned[index]
        least = WELL_CHANNEL if index > 0 and ROWS[index][0] and not ROWS[index - 1][0] else 1.0
        offsets.append(level + channel_height(below, above, rail, least, trunks) - low)
        level = offsets[-1] + high
    below, above, rail = planned[-1]
    top_rail = level + channel_height(below, above, rail, 1.0, trunks)

    rows = [draw_row(drawing, found, pmos, items, x0, offset) for (pmos, items), offset in zip(ROWS, offsets)]
    nmos_rows = [row for row, (pmos, _) in zip(rows, ROWS) if not pmos]
    pmos_rows = [row for row, (pmos, _) in zip(rows, ROWS) if pmos]
    right = max(row.right for row in rows)

    # oxide over each row's MOS, pSD over each PMOS row, NWell over the PMOS rows and the top tie
    for row, (pmos, _) in zip(rows, ROWS):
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
    route(drawing, channels, trunks)

    # port labels on their tracks or rails
    for net in ports(path):
        label_port(drawing, channels, net, rail_top, top_rail, x0)

    centres = {name: centre for row in rows for name, centre in row.centres.items()}
    shift = move_to_origin(drawing)
    centres = {name: (x - shift[0], y - shift[1]) for name, (x, y) in centres.items()}
    return drawing, centres


def route(drawing, channels, trunks):
    """Metal2 tracks packed in each half of each channel, Metal1 stubs from the pins to them, and the Metal3
    trunks joining a net's tracks (and its rail, if it has one)."""
    for channel in channels:
        for half, pins, start, step in (("below", channel.below, channel.low + TRACK_OFFSET, TRACK_PITCH),
                                        ("above", channel.above, channel.high - TRACK_OFFSET, -TRACK_PITCH)):
            extent = spans(pins, channel.rail, trunks)
            for net, number in pack(extent).items():
                y = start + number * step
                channel.tracks[(net, half)] = y
                drawing.wire("Metal2", (extent[net][0], y), (extent[net][1], y))
            for pin in pins:
                if pin.net == channel.rail:
                    end = channel.low - 0.1 if pin.side < 0 else channel.high + 0.1
                    drawing.rect("Metal1", (pin.x - STUB / 2, pin.y), (pin.x + STUB / 2, end))
                    continue
                y = channel.tracks[(pin.net, half)]
                drawing.rect("Metal1", (pin.x - STUB / 2, pin.y), (pin.x + STUB / 2, y))
                drawing.via((pin.x, y), "Metal1", "Metal2")

    rails = {"VSS": channels[0].low - 0.3, "VDD": channels[-1].high + 0.3}
    for net, x in trunks.items():
        ys = [y for channel in channels for (name, _), y in channel.tracks.items() if name == net]
        for y in ys:
            drawing.via((x, y), "Metal2", "Metal3")
        if net in rails:
            ys.append(rails[net])
            drawing.via((x, rails[net]), "Metal1", "Metal3", pad=RAIL_PAD)
        drawing.wire("Metal3", (x, min(ys)), (x, max(ys)))


def spread(wanted):
    """Trunk positions near those wanted, at least a trunk pitch apart."""
    placed = {}
    for net, x in sorted(wanted.items(), key=lambda item: item[1]):
        x = mos.snap(x)
        for step in range(400):
            for candidate in (x + step * 0.05, x - step * 0.05):
                if all(abs(candidate - other) >= TRUNK_PITCH for other in placed.values()):
                    placed[net] = mos.snap(candidate)
                    break
            if net in placed:
                break
    return placed


def label_port(drawing, channels, net, rail_bottom, rail_top, x0):
    if net == "VSS":
        drawing.label(net, (x0, rail_bottom - 0.3), "Metal1.text")
        return
    if net == "VDD":
        drawing.label(net, (x0 + 2.0, rail_top + 0.3), "Metal1.text")
        return
    for channel in channels:
        for half, pins in (("below", channel.below), ("above", channel.above)):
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
