"""Small layouts for the latch-up and wide-metal spacing tests"""

import sys

import gdstk

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "PWell.block": (46, 21),
    "DigiSub": (60, 0), "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}


def write(path, shapes, top="ladder", nested=False):
    """shapes: (layer name, (x0, y0, x1, y1)) in um; nested puts them in a subcell placed at the origin."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    holder = cell
    if nested:
        holder = library.new_cell("piece")
        cell.add(gdstk.Reference(holder, (0, 0)))
    for name, (x0, y0, x1, y1) in shapes:
        layer, datatype = LAYERS[name]
        holder.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


# latch-up pieces
def nplus(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1))]


def tie(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def tie_distance(gap):
    """An N+ area 2 x 2 um and a tie 1 x 2 um, level with it, gap um from its left edge."""
    return nplus(0, 0, 2, 2) + tie(gap, 0, gap + 1, 2)


def diagonal(gap):
    """A 1 um N+ square and a 1 um tie, corner to corner; the far corner of the N+ lies (gap + 1) sqrt(2) um away."""
    return nplus(0, 0, 1, 1) + tie(gap + 1, gap + 1, gap + 2, gap + 2)


def two_areas(near, far, near_left=True):
    """One tie at x 0..1 and two N+ areas, one reaching near um to its left and one far um to its right."""
    left, right = (near, far) if near_left else (far, near)
    return tie(0, 0, 1, 2) + nplus(-left, 0, -left + 1, 2) + nplus(1 + right - 1, 0, 1 + right, 2)


def long_strip(length):
    """A tie at the origin and an N+ strip from it along x; the strip's far end is length um away."""
    return tie(-1, 0, 0, 1) + nplus(0.5, 0, length, 1)


# spacing pieces
def pair(layer, width, gap, run, other_width=0.2, offset=0.0):
    """A line of width beside a narrow line gap um away, overlapping by run um."""
    length = max(run, 1.0) + 2 * abs(offset) + 4.0
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, offset + 2.0, width + gap + other_width, offset + 2.0 + run))]


def wide_lines(layer, width, gap, run):
    """Two lines of the same width, gap um apart over run um."""
    return [(layer, (0, 0, width, run)), (layer, (width + gap, 0, 2 * width + gap, run))]


def neighbours(layer, width, left, right, run):
    """A wide line with a narrow neighbour left um to its left and another right um to its right."""
    return [(layer, (0, 0, width, run)), (layer, (-left - 0.2, 0, -left, run)),
            (layer, (width + right, 0, width + right + 0.2, run))]


if __name__ == "__main__":
    print(f"rule_layouts: writing a 17 um tie distance case to {write(sys.argv[1], tie_distance(17.0))}")
