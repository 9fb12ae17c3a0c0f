"""String allocation"""

import argparse

import numpy as np
from scipy.optimize import brentq

from model.variance import ELECTRICAL_WIDTH_OFFSET, MINIMUM_WIDTH, SHEET_RESISTANCE, DualString, Unit, worst

TOTAL_RESISTANCE = 60e3
FINE_WIDTH = 4.0
COARSE_UNITS = 4
FIT = (32, 255)
GRID = 0.01


def length_for(resistance, width):
    """Drawn length of an rppd unit of this resistance, heads included."""
    body = resistance - Unit(width, 1.0).heads
    if body <= 0.0:
        raise ValueError(f"{resistance:.1f} ohm is below the contact heads of a {width} um wide unit")
    return body * (width + ELECTRICAL_WIDTH_OFFSET) / SHEET_RESISTANCE


def string_for(z, fine_width, coarse_width, coarse_units, total=TOTAL_RESISTANCE):
    """String of the given impedance ratio and total resistance."""
    section = total / 16
    fine = Unit(fine_width, length_for(section / (1.0 - z) / 16, fine_width))
    coarse = Unit(coarse_width, length_for(section / z / coarse_units, coarse_width))
    return DualString(fine, coarse, coarse_units)


def choose(fine_width=FINE_WIDTH, coarse_width=MINIMUM_WIDTH, coarse_units=COARSE_UNITS, total=TOTAL_RESISTANCE):
    """Solve x = z at the given widths, then round the lengths to the grid."""
    z = brentq(lambda z: string_for(z, fine_width, coarse_width, coarse_units, total).x - z, 0.01, 0.6)
    exact = string_for(z, fine_width, coarse_width, coarse_units, total)
    fine = Unit(fine_width, round(round(exact.fine.length / GRID) * GRID, 6))
    coarse = Unit(coarse_width, round(round(exact.coarse.length / GRID) * GRID, 6))
    return DualString(fine, coarse, coarse_units)


def summary(string):
    sigma = string.inl_sigma(FIT)
    code, value = worst(sigma[FIT[0]:FIT[1] + 1], np.arange(FIT[0], FIT[1] + 1))
    return {
        "fine": f"{string.fine.width:g} x {string.fine.length:g} um, {string.fine.resistance:.1f} ohm",
        "coarse": f"{string.coarse_units} x ({string.coarse.width:g} x {string.coarse.length:g} um), "
                  f"{string.coarse_resistance:.0f} ohm",
        "x": string.x, "z": string.z, "drawn x": string.drawn_x, "drawn area um2": string.drawn_area,
        "total ohm": string.total_resistance, "current uA": string.current() * 1e6,
        "mid-scale tap ohm": string.tap_resistance()[128], "worst tap ohm": string.tap_resistance().max(),
        "INL sigma LSB": value, "worst code": code,
    }


CHOSEN = choose()


def main():
    parser = argparse.ArgumentParser(description="allocation of the dual string at x = z")
    parser.add_argument("--widths", type=float, nargs="+", default=[2.0, 3.0, 4.0, 5.0, 6.0])
    options = parser.parse_args()
    print(f"{'fine W':>7} {'z':>6} {'x':>6} {'area um2':>9} {'INL sigma':>9}  (coarse 0.5 um, {COARSE_UNITS} units)")
    for width in options.widths:
        figures = summary(choose(fine_width=width))
        print(f"{width:7.2f} {figures['z']:6.3f} {figures['x']:6.3f} {figures['drawn area um2']:9.0f} "
              f"{figures['INL sigma LSB']:9.4f}")
    print("chosen:")
    for name, value in summary(CHOSEN).items():
        print(f"  {name}: {value:.4g}" if isinstance(value, float) else f"  {name}: {value}")


if __name__ == "__main__":
    main()
