"""Latch-up and wide-metal spacing rules"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TOP = "ladder"
LAYOUT = Path("build/gds/ladder.gds")
GDS_HEADER = b"\x00\x06\x00\x02"

# drawn layers, from the kit's layer table (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
# vertices of the disc that stands for the 20 um reach; they lie on the circle, so the reach is never overstated
DISC_VERTICES = 256
# the worst tie distance is found by bisection to this step, um
DISTANCE_STEP = 0.002
# the worst space is searched up to this many times the rule's space
SEARCH = 3.0


@dataclass(frozen=True)
class Spacing:
    """Space beside a line wider than `wider` over a parallel run above `run`, in um."""

    name: str
    layer: str
    wider: float
    run: float
    space: float


SPACINGS = (
    Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22),
    Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(rule for n in range(2, 6) for rule in (
        Spacing(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        Spacing(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6),
    )),
    Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    """The layout can't be checked."""


@dataclass
class Result:
    rule: str
    shapes: str
    limit: str
    worst: str
    where: str
    violations: int
    status: str
    notes: tuple = ()


def read(path, top=TOP):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: KLayout can't read it ({error})") from error
    cell = layout.cell(top)
    if cell is None:
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise RuleError(f"{path}: no cell {top} (top cells: {tops})")
    return layout, cell


def region(layout, cell, name):
    """Merged shapes of a drawn layer through the whole hierarchy; empty if the layer is not drawn."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def point(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# wide-line spacing
def wide_spacing(layout, cell, rule):
    """Worst space beside the wide parts of one layer over a run above the rule's run.

    The wide part is the layer opened by half the width, as the kit's deck forms
    it, so a line of exactly the rule's width is not wide. Every other shape of
    the layer is measured against it, another wide part and notches of the same
    shape included. Shielding is off so that two wide lines that face each other
    are measured too.
    """
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return Result(rule.name, f"{rule.layer} not drawn", f"{rule.space:g} um", "", "", 0, "not drawn")
    half = to_dbu(layout, rule.wider / 2)
    source = metal
    if rule.layer == "TopMetal2":
        # the kit's deck leaves inductors out of the wide part of this rule
        source = metal - region(layout, cell, "IND")
    wide = source.sized(-half).sized(half) & metal
    shapes = f"{metal.count()} {rule.layer}, {wide.count()} wider than {rule.wider:g} um"
    limit = f"{rule.space:g} um over {rule.run:g} um"
    if wide.is_empty():
        return Result(rule.name, shapes, limit, "no wide part", "", 0, "pass")

    search = to_dbu(layout, SEARCH * rule.space)
    run = to_dbu(layout, rule.run) + 1
    pairs = wide.separation_check(metal, search, False, db.Metrics.Euclidian, None, run, None, False)
    if pairs.is_empty():
        return Result(rule.name, shapes, limit, f"none under {SEARCH * rule.space:g} um", "", 0, "pass")
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    space = to_dbu(layout, rule.space)
    markers = db.Region([pair.polygon(0) for pair in pairs.each() if pair.distance() < space])
    markers.merge()
    violations = markers.count()
    return Result(rule.name, shapes, limit, f"{closest.distance() * layout.dbu:.3f} um", point(layout, closest.bbox()),
                  violations, "fail" if violations else "pass")


# latch-up
def disc(layout, radius):
    """Polygon with its vertices on a circle of radius um."""
    radius = radius / layout.dbu
    return db.Polygon([db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / DISC_VERTICES))),
                                int(math.floor(radius * math.sin(2 * math.pi * k / DISC_VERTICES))))
                       for k in range(DISC_VERTICES)])


def beyond(layout, nplus, ties, reach):
    """Parts of the N+ area farther than reach um from every tie."""
    if reach <= 0:
        return nplus - ties
    covered = ties.minkowski_sum(disc(layout, reach))
    covered.merge()
    return nplus - covered


def latch_up(layout, cell):
    """LU.b: every part of an N+ area outside a well within 20 um of a substrate tie.

    Layers as the kit's deck forms them: the p-well is the layout's extent less
    PWell.block, NWell and the edge of DigiSub; N+ is Activ less pSD and
    nSD.block; a tie is Activ under pSD in the p-well. Distance is Euclidean and
    every part counts, which is stricter than the deck's octagon sizing and its
    test of whole shapes.
    """
    layers = {name: region(layout, cell, name) for name in ("Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub")}
    extent = db.Region(cell.bbox())
    digisub = layers["DigiSub"]
    pwell = extent - layers["PWell.block"] - layers["NWell"] - (digisub - digisub.sized(-1))
    nplus = (layers["Activ"] - layers["pSD"] - layers["nSD.block"]) & pwell
    ties = layers["Activ"] & layers["pSD"] & pwell
    nplus.merge()
    ties.merge()
    shapes = f"{nplus.count()} N+ areas, {ties.count()} ties"
    limit = f"within {TIE_REACH:g} um"

    # with no N+ there is nothing that can inject into the substrate
    if nplus.is_empty():
        return Result("LU.b", shapes, limit, "no N+ area", "", 0, "pass",
                      ("no N+ area outside a well is drawn, so no part can lie far from a tie and the rule holds",))
    if ties.is_empty():
        absent = [name for name in ("Activ", "pSD") if layers[name].is_empty()]
        reason = f" ({' and '.join(absent)} not drawn)" if absent else ""
        box = nplus.bbox()
        return Result("LU.b", shapes, limit, "no tie", point(layout, box), nplus.count(), "fail",
                      (f"N+ is drawn but no substrate tie{reason}",))

    # bisect the worst distance, with some N+ beyond low and none beyond high
    far = beyond(layout, nplus, ties, TIE_REACH)
    low, high = 0.0, TIE_REACH
    if not far.is_empty():
        box = extent.bbox()
        high = math.hypot(box.width(), box.height()) * layout.dbu + 1.0
    while high - low > DISTANCE_STEP:
        middle = (low + high) / 2
        if beyond(layout, nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = beyond(layout, nplus, ties, low)
    violations = far.count()
    return Result("LU.b", shapes, limit, f"{high:.3f} um", point(layout, worst.bbox()), violations,
                  "fail" if violations else "pass")


def check(path, top=TOP):
    """Every rule on one layout; RuleError when the layout can't be checked at all."""
    layout, cell = read(path, top)
    results = [latch_up(layout, cell)] + [wide_spacing(layout, cell, rule) for rule in SPACINGS]
    if all(result.status == "not drawn" for result in results[1:]):
        raise RuleError(f"{path}: none of Metal1 to Metal5 or TopMetal2 is drawn, so the spacing rules have nothing "
                        "to check")
    return layout, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("layout", nargs="?", default=str(LAYOUT), help="GDS to check (default %(default)s)")
    parser.add_argument("--top", default=TOP, help="top cell (default %(default)s)")
    arguments = parser.parse_args(argv)

    print(f"rules: checking {arguments.layout}, top cell {arguments.top}")
    try:
        layout, results = check(arguments.layout, arguments.top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1
    bbox = layout.cell(arguments.top).dbbox()
    print(f"rules: extent {bbox.width():.3f} x {bbox.height():.3f} um, database unit {layout.dbu:g} um")

    print()
    print("| Rule | Shapes checked | Limit | Worst | At (um) | Violations | Status |")
    print("|---|---|---|---|---|---|---|")
    for result in results:
        print(f"| {result.rule} | {result.shapes} | {result.limit} | {result.worst} | {result.where} | "
              f"{result.violations} | {result.status} |")
    print()
    for result in results:
        for note in result.notes:
            print(f"rules: {result.rule}: {note}")
    failed = [result.rule for result in results if result.status == "fail"]
    print(f"rules: {'fail: ' + ', '.join(failed) if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
