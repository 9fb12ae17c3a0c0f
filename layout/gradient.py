"""Gradient maps on the drawn resistor array"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from model.allocation import CHOSEN, FIT
from model.variance import Unit, tap_inl

TOP = "ladder"
LAYOUT = Path("build/gds/ladder.gds")
PROPERTY = 1
POLYRES = (128, 0)
GATPOLY = (5, 0)
SECTIONS = CHOSEN.sections
FINE_UNITS = CHOSEN.units
COARSE_UNITS = CHOSEN.coarse_units
MAGNITUDE_PERCENT = 1.0
MAPS = ("linear", "quadratic", "central quadratic")
AXES = ("both", "x", "y")
SCOPES = ("coarse", "fine", "all")
NAME = re.compile(r"(rf|rc)(0|[1-9][0-9]*)_(0|[1-9][0-9]*)|dummy(0|[1-9][0-9]*)")
GDS_HEADER = b"\x00\x06\x00\x02"
# grid for sorting centres into rows, um
ROW_GRID = 1e-3


class LayoutError(Exception):
    """The drawn placement can't be read."""


@dataclass
class Placement:
    """Unit centres and drawn bodies (width, length) in um, keyed by instance name without its x."""

    centres: dict
    bodies: dict
    source: str

    def names(self, kind):
        return sorted((name for name in self.centres if name.startswith(kind)), key=string_order)

    def footprint(self):
        points = np.array(list(self.centres.values()))
        return points.min(axis=0), points.max(axis=0)


def string_order(name):
    match = NAME.fullmatch(name)
    if match.group(4) is not None:
        return (2, int(match.group(4)), 0)
    return (0 if match.group(1) == "rc" else 1, int(match.group(2)), int(match.group(3)))


def expected_names():
    fine = {f"rf{k}_{j}" for k in range(SECTIONS) for j in range(FINE_UNITS)}
    coarse = {f"rc{k}_{i}" for k in range(SECTIONS) for i in range(COARSE_UNITS)}
    return fine | coarse


# name checks
def parse_name(value, where):
    name = value.rstrip("\x00")
    match = NAME.fullmatch(name)
    if match is None:
        raise LayoutError(f"{where}: property {PROPERTY} {name!r} is no unit name (rf<k>_<j>, rc<k>_<i> or dummy<n>)")
    if match.group(1) == "rf" and not (int(match.group(2)) < SECTIONS and int(match.group(3)) < FINE_UNITS):
        raise LayoutError(f"{where}: {name} lies outside sections 0..{SECTIONS - 1} and fine units 0..{FINE_UNITS - 1}")
    if match.group(1) == "rc" and not (int(match.group(2)) < SECTIONS and int(match.group(3)) < COARSE_UNITS):
        raise LayoutError(f"{where}: {name} lies outside sections 0..{SECTIONS - 1} and coarse units 0..{COARSE_UNITS - 1}")
    return name


# reference transform
def place(reference, points):
    """Points of the referenced cell in the frame of the cell that holds the reference.

    GDS order: reflect about x, magnify, rotate, then translate.
    """
    points = np.array(points, dtype=float).reshape(-1, 2)
    if reference.x_reflection:
        points[:, 1] = -points[:, 1]
    points = points * reference.magnification
    cosine, sine = math.cos(reference.rotation), math.sin(reference.rotation)
    points = points @ np.array([[cosine, sine], [-sine, cosine]])
    return points + np.asarray(reference.origin, dtype=float)


def repetition_offsets(reference):
    if reference.repetition.size == 0:
        return [np.zeros(2)]
    return [np.asarray(offset, dtype=float) for offset in reference.repetition.offsets]


def body_of(cell, cache):
    """Centre, width and length of the unit cell's single PolyRes body, in the cell's own frame.

    The length runs along the axis on which the GatPoly heads reach past the
    body, as the kit's rppd cell draws them at both ends.
    """
    if cell.name not in cache:
        polygons = cell.get_polygons(layer=POLYRES[0], datatype=POLYRES[1])
        if len(polygons) != 1:
            raise LayoutError(f"unit cell {cell.name} holds {len(polygons)} PolyRes {POLYRES[0]}/{POLYRES[1]} "
                              "bodies, not exactly one")
        low, high = (np.asarray(corner, dtype=float) for corner in polygons[0].bounding_box())
        heads = cell.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])
        points = np.concatenate([polygon.points for polygon in heads]) if heads else np.empty((0, 2))
        reach = [bool(points.size) and (points[:, axis].min() < low[axis] - 1e-6
                                        or points[:, axis].max() > high[axis] + 1e-6) for axis in range(2)]
        if reach.count(True) != 1:
            raise LayoutError(f"unit cell {cell.name}: GatPoly {GATPOLY[0]}/{GATPOLY[1]} heads reach past the body "
                              f"on {reach.count(True)} axes, so its length can't be told")
        size = np.round(high - low, 6)
        along = reach.index(True)
        cache[cell.name] = ((low + high) / 2, (float(size[1 - along]), float(size[along])))
    return cache[cell.name]


def walk(cell, frame, found, cache, depth=0):
    """Collect (name, centre, body size, where) of every unit below cell."""
    if depth > 32:
        raise LayoutError(f"references nest deeper than 32 levels at cell {cell.name}")
    for reference in cell.references:
        if isinstance(reference.cell, str):
            raise LayoutError(f"cell {cell.name} references cell {reference.cell!r}, which the file does not hold")
        value = reference.get_gds_property(PROPERTY)
        offsets = repetition_offsets(reference)

        # descend into containers
        if value is None:
            for offset in offsets:
                inner = (lambda points, reference=reference, offset=offset, frame=frame:
                         frame(place(reference, points) + offset))
                walk(reference.cell, inner, found, cache, depth + 1)
            continue

        # read one unit
        where = f"reference to {reference.cell.name} at {tuple(np.round(frame(reference.origin)[0], 3))} in {cell.name}"
        name = parse_name(value, where)
        if len(offsets) > 1:
            raise LayoutError(f"{where}: {name} is an array reference, and every unit must be its own reference")
        middle, body = body_of(reference.cell, cache)
        centre = frame(place(reference, [middle]))[0]
        found.append((name, centre, body, where))


def read_library(path, error=None):
    """A GDS file read with gdstk; a missing file, a file with no HEADER record or one gdstk refuses is an error."""
    error = error or LayoutError
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise error(f"{path}: not a GDS file (no HEADER record)")
    try:
        return gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as failure:
        raise error(f"{path}: gdstk can't read it ({failure})") from failure


def read_placement(path, top=TOP):
    """Unit centres of the drawn array, each the centre of its PolyRes body."""
    path = Path(path)
    library = read_library(path)
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise LayoutError(f"{path}: no cell {top} (top cells: {', '.join(c.name for c in library.top_level()) or 'none'})")

    found = []
    walk(cells[top], lambda points: np.asarray(points, dtype=float).reshape(-1, 2), found, {})

    # check the names
    centres, bodies, seen = {}, {}, {}
    for name, centre, body, where in found:
        if name in centres:
            raise LayoutError(f"{path}: {name} is named twice ({seen[name]}; {where})")
        centres[name], bodies[name], seen[name] = centre, body, where
    missing = sorted(expected_names() - set(centres), key=string_order)
    if missing:
        raise LayoutError(f"{path}: {len(missing)} units missing, first {', '.join(missing[:5])}")
    return Placement(centres, bodies, str(path))


# gradient maps
def gradient(kind, u, v, magnitude, axes="both"):
    """Relative resistance change at normalised footprint coordinates u, v in 0..1.

    The three maps of "Modeling the Impact of Technological Process Variations
    on R-2R DAC Static Characteristics" (section "Simulation by MATLAB script"),
    set on both axes as there. The paper shows the maps as figures only, so
    their forms here are this script's own. Each map is 0 at its low point and
    `magnitude` at its high point: linear and quadratic rise from the corner
    u = v = 0 to the corner u = v = 1, central quadratic rises from the centre
    to the four corners. With axes x or y the map runs along that axis alone.
    """
    u = np.asarray(u, dtype=float)
    v = np.asarray(v, dtype=float)
    if kind == "linear":
        along_u, along_v = u, v
    elif kind == "quadratic":
        along_u, along_v = u**2, v**2
    elif kind == "central quadratic":
        along_u, along_v = (2 * u - 1) ** 2, (2 * v - 1) ** 2
    else:
        raise ValueError(f"unknown gradient map {kind!r} (one of {', '.join(MAPS)})")
    if axes == "both":
        return magnitude * (along_u + along_v) / 2
    if axes == "x":
        return magnitude * along_u
    if axes == "y":
        return magnitude * along_v
    raise ValueError(f"unknown axes {axes!r} (one of {', '.join(AXES)})")


def normalised(placement, names):
    """Unit centres scaled to 0..1 over the footprint of every unit centre, dummies included."""
    low, high = placement.footprint()
    span = high - low
    points = np.array([placement.centres[name] for name in names])
    scaled = np.full(points.shape, 0.5)
    for axis in range(2):
        if span[axis] > 0:
            scaled[:, axis] = (points[:, axis] - low[axis]) / span[axis]
    return scaled[:, 0], scaled[:, 1]


def plain(placement):
    """The same units in string order, row by row, on the drawn sites of their own kind.

    Rows run in y from the bottom and each row in x from the left, so section 0
    takes the first sites. Dummies keep their sites, and every unit keeps its own body.
    """
    centres = dict(placement.centres)
    for kind in ("rc", "rf"):
        names = placement.names(kind)
        sites = sorted((placement.centres[name] for name in names),
                       key=lambda point: (round(point[1] / ROW_GRID), round(point[0] / ROW_GRID)))
        centres.update(zip(names, sites))
    return Placement(centres, dict(placement.bodies), f"{placement.source} (plain rows)")


# string solve
def resistances(placement):
    """Nominal resistance of every unit from its drawn body, heads included."""
    return {name: Unit(width, length).resistance for name, (width, length) in placement.bodies.items()
            if not name.startswith("dummy")}


def string_inl(placement, kind=None, magnitude=0.0, axes="both", scope="all"):
    """Endpoint-fitted INL (taps 0..256) of the string with a map on the units of scope."""
    if scope not in SCOPES:
        raise ValueError(f"unknown scope {scope!r} (one of {', '.join(SCOPES)})")
    nominal = resistances(placement)
    names = sorted(nominal, key=string_order)
    factor = np.ones(len(names))
    if kind is not None:
        u, v = normalised(placement, names)
        mapped = 1.0 + gradient(kind, u, v, magnitude, axes)
        chosen = np.array([scope == "all" or name.startswith("rc" if scope == "coarse" else "rf") for name in names])
        factor = np.where(chosen, mapped, 1.0)
    value = dict(zip(names, factor * np.array([nominal[name] for name in names])))
    coarse = np.array([[sum(value[f"rc{k}_{i}"] for i in range(COARSE_UNITS)) for k in range(SECTIONS)]])
    fine = np.array([[[value[f"rf{k}_{j}"] for j in range(FINE_UNITS)] for k in range(SECTIONS)]])
    return tap_inl(coarse, fine, FIT)[0]


def worst_signed(values, first):
    """Code and signed value of the entry of largest magnitude, codes counted from first."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
        raise ValueError("worst_signed() needs a non-empty list of finite values")
    index = int(np.argmax(np.abs(values)))
    return first + index, float(values[index])


def figures(inl):
    """Worst INL over codes FIT and worst DNL of the steps inside them, in LSB."""
    first, last = FIT
    inside = np.asarray(inl)[first:last + 1]
    inl_code, inl_value = worst_signed(inside, first)
    dnl_code, dnl_value = worst_signed(np.diff(inside), first + 1)
    return {"inl": inl_value, "inl_code": inl_code, "dnl": dnl_value, "dnl_code": dnl_code}


def table(placement, magnitude, axes="both"):
    """Rows of (map, scope, drawn figures, plain figures)."""
    rows = []
    row_by_row = plain(placement)
    cases = [(None, "all")] + [(kind, scope) for kind in MAPS for scope in SCOPES]
    for kind, scope in cases:
        drawn = figures(string_inl(placement, kind, magnitude, axes, scope))
        simple = figures(string_inl(row_by_row, kind, magnitude, axes, scope))
        rows.append((kind or "none", scope, drawn, simple))
    return rows


def describe(placement):
    fine, coarse, dummies = (placement.names(kind) for kind in ("rf", "rc", "dummy"))
    low, high = placement.footprint()
    lines = [f"gradient: read {placement.source}: {len(fine)} fine, {len(coarse)} coarse and {len(dummies)} dummy units, "
             f"unit centres span {high[0] - low[0]:.2f} x {high[1] - low[1]:.2f} um"]
    for label, names, unit in (("fine", fine, CHOSEN.fine), ("coarse", coarse, CHOSEN.coarse)):
        sizes = sorted({placement.bodies[name] for name in names})
        drawn = ", ".join(f"{w:g} x {l:g} um ({Unit(w, l).resistance:.1f} ohm)" for w, l in sizes[:3])
        more = f" and {len(sizes) - 3} more sizes" if len(sizes) > 3 else ""
        lines.append(f"gradient: {label} bodies {drawn}{more}; allocation {unit.width:g} x {unit.length:g} um "
                     f"({unit.resistance:.1f} ohm)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL and DNL of gradient maps on the drawn and a plain placement")
    parser.add_argument("layout", nargs="?", default=str(LAYOUT), help="GDS of the array (default %(default)s)")
    parser.add_argument("--top", default=TOP, help="top cell (default %(default)s)")
    parser.add_argument("--percent", type=float, default=MAGNITUDE_PERCENT,
                        help="map magnitude across the array in percent (default %(default)s)")
    parser.add_argument("--axes", choices=AXES, default="both", help="axes the maps run along (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        placement = read_placement(arguments.layout, arguments.top)
    except LayoutError as error:
        print(f"gradient: error: {error}", file=sys.stderr)
        return 1
    for line in describe(placement):
        print(line)
    print(f"gradient: maps of {arguments.percent:g} % across the unit centres, axes {arguments.axes}; "
          f"INL over codes {FIT[0]} to {FIT[1]} after an endpoint fit there, DNL of the steps inside, in LSB")
    print("gradient: plain placement is the same units in string order, row by row, on the drawn sites of their kind")

    # both placements side by side
    print()
    print("| Map | Units | Drawn INL | Code | Drawn DNL | Code | Plain INL | Code | Plain DNL | Code |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for kind, scope, drawn, simple in table(placement, arguments.percent / 100.0, arguments.axes):
        cells = [kind, scope]
        for result in (drawn, simple):
            cells += [f"{result['inl']:+.3e}", str(result["inl_code"]), f"{result['dnl']:+.3e}", str(result["dnl_code"])]
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
