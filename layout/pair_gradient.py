"""Threshold gradient on the drawn input pair and mirror load"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from layout import gradient

TOP = "buffer"
LAYOUT = Path("build/gds/buffer.gds")
PROPERTY = 1
GATPOLY = (5, 0)
ENDCAP = 0.18
PAIR = ("xmp1", "xmp2")
SIDES = {"mirror": ("xmn1a", "xmn1b"), "output": ("xmn2a", "xmn2b")}
DEVICES = PAIR + SIDES["mirror"] + SIDES["output"]
# 1 mV/mm, a typical threshold gradient across a wafer
MV_PER_UM = 1e-3
# load gm over pair gm, from the small-signal values at tt in the buffer's pole budget (20.6 uS over 42.9 uS)
GM_RATIO = 20.6 / 42.9
DIRECTIONS = {"x": 0.0, "y": 90.0, "diagonal": 45.0}
# grid for sorting finger centres into rows, um
ROW_GRID = 1e-3


class LayoutError(Exception):
    """The drawn placement can't be read."""


@dataclass
class Placement:
    """Gate finger centres (um) and gate areas (um2) by device."""

    centres: dict
    areas: dict
    source: str


def read_placement(path, top=TOP):
    """Every gate finger of the pair and the load, from the GatPoly shapes that carry their device's name."""
    path = Path(path)
    library = gradient.read_library(path, LayoutError)
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise LayoutError(f"{path}: no cell {top} (top cells: {', '.join(c.name for c in library.top_level()) or 'none'})")
    cell = cells[top]
    if cell.references:
        raise LayoutError(f"{path}: cell {top} references other cells; the buffer is drawn flat")

    centres = {name: [] for name in DEVICES}
    areas = {name: [] for name in DEVICES}
    for polygon in cell.polygons:
        value = polygon.get_gds_property(PROPERTY)
        if value is None:
            continue
        name = value.rstrip("\x00")
        (x0, y0), (x1, y1) = polygon.bounding_box()
        where = f"GatPoly at ({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})"
        if (polygon.layer, polygon.datatype) != GATPOLY:
            raise LayoutError(f"{path}: property {PROPERTY} {name!r} on layer {polygon.layer}/{polygon.datatype}, "
                              f"not on GatPoly {GATPOLY[0]}/{GATPOLY[1]}")
        if name not in centres:
            raise LayoutError(f"{path}: {where} names {name!r}, which is none of {', '.join(DEVICES)}")
        width = y1 - y0 - 2 * ENDCAP
        if width <= 0:
            raise LayoutError(f"{path}: {where} of {name} is shorter than its end caps")
        centres[name].append(((x0 + x1) / 2, (y0 + y1) / 2))
        areas[name].append(width * (x1 - x0))
    missing = [name for name in DEVICES if not centres[name]]
    if missing:
        raise LayoutError(f"{path}: no gate finger names {', '.join(missing)}")
    if len(centres["xmp1"]) != len(centres["xmp2"]):
        raise LayoutError(f"{path}: xmp1 has {len(centres['xmp1'])} fingers and xmp2 {len(centres['xmp2'])}")
    return Placement({name: np.array(points) for name, points in centres.items()},
                     {name: np.array(values) for name, values in areas.items()}, str(path))


def rows(points):
    """Row keys of finger centres, by their y on a fine grid."""
    return np.round(points[:, 1] / ROW_GRID).astype(int)


def plain(placement):
    """The same finger sites with each group's devices side by side in every row (AABB).

    In each row the sites of a group, from the left, go first to the pair's xmp1 (or the load's mirror side) and
    then to xmp2 (or the output side); every finger keeps its own gate area.
    """
    centres = dict(placement.centres)
    for first, second in ((("xmp1",), ("xmp2",)), (SIDES["mirror"], SIDES["output"])):
        names = first + second
        sites = np.concatenate([placement.centres[name] for name in names])
        owners = [name for name in names for _ in placement.centres[name]]
        keys = rows(sites)
        placed = {name: [] for name in names}
        for key in sorted(set(keys)):
            here = np.flatnonzero(keys == key)
            here = here[np.argsort(sites[here, 0])]
            mine = [owners[index] for index in here]
            left = [name for name in mine if name in first]
            right = [name for name in mine if name in second]
            for name, index in zip(sorted(left) + sorted(right), here):
                placed[name].append(sites[index])
        centres.update({name: np.array(points) for name, points in placed.items()})
    return Placement(centres, dict(placement.areas), f"{placement.source} (plain AABB)")


def threshold(points, mv_per_um, angle):
    """Threshold shift in mV of a linear gradient of mv_per_um along the direction at angle degrees."""
    radians = math.radians(angle)
    return mv_per_um * (points[:, 0] * math.cos(radians) + points[:, 1] * math.sin(radians))


def shift(placement, names, mv_per_um, angle):
    """Gate-area-weighted threshold shift of a group of devices, mV."""
    points = np.concatenate([placement.centres[name] for name in names])
    weights = np.concatenate([placement.areas[name] for name in names])
    return float(np.sum(weights * threshold(points, mv_per_um, angle)) / np.sum(weights))


def offsets(placement, mv_per_um, angle, gm_ratio=GM_RATIO):
    """Input-referred offsets in mV: the pair's threshold difference (xmp1 less xmp2) and the load's share, its
    difference (mirror side less output side) times the load's gm over the pair's."""
    pair = shift(placement, ("xmp1",), mv_per_um, angle) - shift(placement, ("xmp2",), mv_per_um, angle)
    load = gm_ratio * (shift(placement, SIDES["mirror"], mv_per_um, angle)
                       - shift(placement, SIDES["output"], mv_per_um, angle))
    return pair, load


def centroid(placement, names):
    points = np.concatenate([placement.centres[name] for name in names])
    weights = np.concatenate([placement.areas[name] for name in names])
    return (weights[:, None] * points).sum(axis=0) / weights.sum()


def table(placement, mv_per_um, gm_ratio=GM_RATIO):
    """Rows of (direction, drawn pair, drawn load, plain pair, plain load), mV."""
    simple = plain(placement)
    found = []
    for direction, angle in DIRECTIONS.items():
        drawn = offsets(placement, mv_per_um, angle, gm_ratio)
        other = offsets(simple, mv_per_um, angle, gm_ratio)
        found.append((direction, *drawn, *other))
    return found


def describe(placement):
    lines = [f"pair_gradient: read {placement.source}: "
             + ", ".join(f"{name} {len(placement.centres[name])} fingers" for name in DEVICES)]
    for label, names in (("xmp1", ("xmp1",)), ("xmp2", ("xmp2",)), ("mirror side", SIDES["mirror"]),
                         ("output side", SIDES["output"])):
        x, y = centroid(placement, names)
        lines.append(f"pair_gradient: {label} centroid at ({x:.4f}, {y:.4f}) um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset of a linear threshold gradient on the drawn pair and load")
    parser.add_argument("layout", nargs="?", default=str(LAYOUT), help="GDS of the buffer (default %(default)s)")
    parser.add_argument("--top", default=TOP, help="top cell (default %(default)s)")
    parser.add_argument("--mv-per-um", type=float, default=MV_PER_UM,
                        help="threshold gradient in mV per um (default %(default)g)")
    parser.add_argument("--gm-ratio", type=float, default=GM_RATIO,
                        help="load gm over pair gm for the load's share (default %(default).3f)")
    arguments = parser.parse_args(argv)

    try:
        placement = read_placement(arguments.layout, arguments.top)
    except LayoutError as error:
        print(f"pair_gradient: error: {error}", file=sys.stderr)
        return 1
    for line in describe(placement):
        print(line)
    print(f"pair_gradient: linear threshold gradient of {arguments.mv_per_um:g} mV/um along x, y and the diagonal; "
          f"offsets in mV at the input, pair xmp1 less xmp2, load share mirror side less output side times "
          f"{arguments.gm_ratio:.3f}")
    print("pair_gradient: plain placement is the same finger sites with each group's devices side by side in every row")

    # both placements side by side
    print()
    print("| Gradient along | Drawn pair | Drawn load share | Plain pair | Plain load share |")
    print("|---|---|---|---|---|")
    for direction, *values in table(placement, arguments.mv_per_um, arguments.gm_ratio):
        print(f"| {direction} | " + " | ".join(f"{value:+.3e}" for value in values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
