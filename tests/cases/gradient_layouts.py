"""Small resistor arrays for the gradient script's tests"""

import math
import sys

import gdstk

FINE_BODY = (4.0, 3.71)
COARSE_BODY = (0.5, 5.0)
PITCH = 6.0
SECTIONS = 16
FINE_UNITS = 16
COARSE_UNITS = 4
# x of the coarse columns, left pair and their mirrors about x = 48
COARSE_COLUMNS = (-8.0, -5.0, 101.0, 104.0)
CENTRE = 48.0
# every orientation that a reference can take, cycled over the units
ORIENTATIONS = [(quarter * math.pi / 2, reflect) for reflect in (False, True) for quarter in range(4)]


def unit_cell(library, name, body, across=False, heads=True):
    """A unit with its body off the origin, GatPoly heads at both ends and one Metal1 head.

    The body runs along y, or along x when across is set.
    """
    width, length = body
    cell = library.new_cell(name)

    def box(layer, x0, y0, x1, y1):
        if across:
            x0, y0, x1, y1 = y0, x0, y1, x1
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=0))

    box(128, 0, 0, width, length)
    if heads:
        box(5, 0, -0.43, width, 0)
        box(5, 0, length, width, length + 0.43)
    box(8, 0.02, -0.43, width - 0.02, -0.13)
    box(14, -0.18, -0.61, width + 0.18, length + 0.61)
    return cell


def fine_site(column, row):
    return (PITCH * column + PITCH / 2, PITCH * row + PITCH / 2)


def coarse_site(column, row):
    return (COARSE_COLUMNS[column], PITCH * row + PITCH / 2)


def sites(kind="centroid"):
    """(name, unit kind, centre) of every unit.

    centroid: each fine string puts units 0..7 in one half row and 8..15 at
    their mirrors through the centre; each coarse resistor puts its four units
    at two pairs of mirrored sites. rows: fine string k fills row k, coarse
    resistor k fills coarse row k.
    """
    entries = []
    for k in range(SECTIONS):
        for j in range(FINE_UNITS):
            if kind == "rows":
                column, row = j, k
            elif j < FINE_UNITS // 2:
                column, row = (k % 2) * 8 + j, k // 2
            else:
                column, row = 15 - ((k % 2) * 8 + j - 8), 15 - k // 2
            entries.append((f"rf{k}_{j}", "fine", fine_site(column, row)))
        for i in range(COARSE_UNITS):
            if kind == "rows":
                column, row = i, k
            else:
                column, row = [(1, k), (2, 15 - k), (0, 15 - k), (3, k)][i]
            entries.append((f"rc{k}_{i}", "coarse", coarse_site(column, row)))

    # dummy rows below and above the fine array
    for n in range(2 * FINE_UNITS):
        column, row = n % FINE_UNITS, -1 if n < FINE_UNITS else FINE_UNITS
        entries.append((f"dummy{n}", "fine", fine_site(column, row)))
    return entries


def reference_at(cell, centre, orientation, name):
    """A reference whose body centre lands on centre, placed by gdstk's own transform."""
    rotation, reflect = orientation
    probe = gdstk.Reference(cell, (0, 0), rotation=rotation, x_reflection=reflect)
    (x0, y0), (x1, y1) = body_box(probe) if cell.name != "unit_bare" else probe.bounding_box()
    origin = (centre[0] - (x0 + x1) / 2, centre[1] - (y0 + y1) / 2)
    reference = gdstk.Reference(cell, origin, rotation=rotation, x_reflection=reflect)
    if name is not None:
        reference.set_gds_property(1, name)
    return reference


def body_box(reference):
    points = [point for polygon in reference.get_polygons(layer=128, datatype=0) for point in polygon.points]
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return (min(xs), min(ys)), (max(xs), max(ys))


def library(kind="centroid", top="ladder", entries=None, nested=False):
    """The array as a gdstk library; entries (from sites()) may be edited first."""
    result = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {"fine": unit_cell(result, "unit_fine", FINE_BODY),
             "coarse": unit_cell(result, "unit_coarse", COARSE_BODY, across=True)}

    # broken unit cells, for entries that ask for them
    cells["bare"] = result.new_cell("unit_bare")
    cells["bare"].add(gdstk.rectangle((0, 0), (4.0, 3.71), layer=5, datatype=0))
    cells["headless"] = unit_cell(result, "unit_headless", FINE_BODY, heads=False)
    holder = result.new_cell(top)
    parent = holder

    # units one level down, in a shifted and turned row cell
    if nested:
        parent = result.new_cell("rows")
        holder.add(gdstk.Reference(parent, (40.0, -12.0), rotation=math.pi / 2))
    for index, (name, unit, centre) in enumerate(sites(kind) if entries is None else entries):
        parent.add(reference_at(cells[unit], centre, ORIENTATIONS[index % len(ORIENTATIONS)], name))

    # a via-like reference with no property, which the script must pass over
    via = result.new_cell("via")
    via.add(gdstk.rectangle((0, 0), (0.2, 0.2), layer=19, datatype=0))
    holder.add(gdstk.Reference(via, (-20.0, -20.0)))
    return result


def write(path, kind="centroid", top="ladder", entries=None, nested=False):
    library(kind, top, entries, nested).write_gds(str(path))
    return path


if __name__ == "__main__":
    for argument, kind in zip(sys.argv[1:], ("centroid", "rows")):
        print(f"gradient_layouts: writing the {kind} array to {write(argument, kind)}")
