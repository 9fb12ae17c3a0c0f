"""Area against the chosen allocation"""

import argparse
import math
import numbers
from datetime import datetime, timezone
from pathlib import Path

from scipy.optimize import brentq

from model.allocation import CHOSEN, FIT
from model.variance import inl_variance

OUTPUT = Path("runs/area.md")

# the reference document's string and its figures
PAPER_BITS = (4, 6)
PAPER_FACTORS = {(0.127, 0.975): 7.0, (0.909, 0.975): 1.05}
PAPER_ROUNDED = [(0.13, 0.97), (0.91, 0.97)]
FIGURE_SIX_SHARE = 0.1
FIGURE_SIX = [(0.04, 1.10), (1.0, 1.50), (10.0, 5.0)]

# name, x, z, where the pair comes from
CASES = [
    ("chosen, x = z", CHOSEN.x, CHOSEN.z, "model.allocation.CHOSEN"),
    ("small, low-value coarse", 0.127, 0.975, "die photograph: fine area 6.87 times coarse, R_FS 38.4 R_C"),
    ("large, low-value coarse", 0.909, 0.975, "Van de Plassche read as A_C = 10 A_F, R_F = 38.4 R_C"),
    ("equal areas, low-value coarse", 0.5, 0.975, "x 0.5 with the z of both named cases"),
    ("equal areas, x = z", 0.5, 0.5, "x 0.5 at its own optimum"),
]


def worst_variance(x, z, coarse_bits=4, fine_bits=4, fit=FIT, codes=None):
    """Largest INL variance over the codes, LSB^2 at unit A_TOT."""
    variance = inl_variance(x, z, 1.0, coarse_bits, fine_bits, fit)
    if codes is None:
        codes = (fit[0], fit[1]) if fit is not None else (0, variance.size - 1)
    first, last = codes
    for code in (first, last):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise TypeError(f"codes must be integers, got {code!r}")
    if not 0 <= first <= last < variance.size:
        raise ValueError(f"codes {first} to {last} must not fall and must lie within 0..{variance.size - 1}")
    return float(variance[first:last + 1].max())


def area_factor(x, z, reference_x, reference_z, **string):
    """Area that (x, z) needs for the worst INL sigma of the reference, relative to the reference.

    Variance scales as 1/A_TOT, so the factor is the ratio of worst variances at equal area.
    """
    return worst_variance(x, z, **string) / worst_variance(reference_x, reference_z, **string)


def paper_string(x, z, reference_x, reference_z):
    """Factor on the reference document's 4 + 6 string, no fit, worst over every tap."""
    return area_factor(x, z, reference_x, reference_z, coarse_bits=PAPER_BITS[0], fine_bits=PAPER_BITS[1], fit=None)


def rows():
    table = []
    for name, x, z, source in CASES:
        table.append({
            "case": name, "x": x, "z": z, "source": source,
            "chosen": area_factor(x, z, CHOSEN.x, CHOSEN.z),
            "share": area_factor(x, x, CHOSEN.x, CHOSEN.z),
            "same x": area_factor(x, z, x, x),
            "paper string": paper_string(x, z, x, x),
            "no fit": area_factor(x, z, CHOSEN.x, CHOSEN.z, fit=None),
            "printed": PAPER_FACTORS.get((round(x, 3), round(z, 3))),
            "sigma": math.sqrt(worst_variance(x, z) / CHOSEN.total_area),
        })
    return table


def figure_six():
    """Overheads at x = 0.1 for z = r / (1 + r), and the z that the printed overheads need."""
    share = FIGURE_SIX_SHARE
    table = []
    for ratio, printed in FIGURE_SIX:
        z = ratio / (1.0 + ratio)
        overhead = paper_string(share, z, share, share)

        # search on the side of x = 0.1 where the literal z lies
        low, high = (1e-6, share) if z < share else (share, 0.999)
        excess = lambda trial: paper_string(share, trial, share, share) - printed
        needed = brentq(excess, low, high) if excess(low) * excess(high) < 0 else None
        # one fine unit as R_F, so a fine string is 2^n2 R_F
        string_ratio = ratio * 2 ** PAPER_BITS[1]
        unit_z = string_ratio / (1.0 + string_ratio)
        table.append({"ratio": ratio, "z": z, "overhead": overhead, "printed": printed, "needed z": needed,
                      "needed ratio": None if needed is None else needed / (1.0 - needed),
                      "unit z": unit_z, "unit overhead": paper_string(share, unit_z, share, share)})
    return table


def page(table, sixth, stamp):
    chosen = table[0]
    lines = [
        "# Area against the chosen allocation",
        "",
        "This page was written by `python3 -m model.area`. All figures come from the model (model/variance.py, "
        "equations 5 and 9 of \"Optimal Area and Impedance Allocation for Dual-String DACs\", derived again). "
        "Nothing was simulated and nothing was extracted.",
        "",
        "The string is the 8-bit 4 + 4 string of this design. Its INL is taken after an endpoint fit through "
        f"codes {FIT[0]} and {FIT[1]}, and the worst INL sigma is the largest over those codes. The INL variance "
        "scales as 1/A_TOT, so the area that an allocation (x, z) needs for the worst INL sigma of another is "
        "the ratio of their worst variances at equal A_TOT. x is the coarse share of matching area and z the "
        "section resistance over the coarse resistance.",
        "",
        "You repeat the run with `make area`, which rewrites this page.",
        "",
        "Command: `make area` (that is, `python3 -m model.area`)",
        "",
        f"Date: {stamp}",
        "",
        "## Area factors",
        "",
        f"The chosen design is model.allocation.CHOSEN (x = {chosen['x']:.4f}, z = {chosen['z']:.4f}). The factor "
        "against it splits into two parts that multiply: the factor of x = z at the case's own x (the fine "
        "string's share of area), and the factor against x = z at the same x (the impedance allocation alone). "
        "The last is the comparison that the reference document makes (section IV). Its own string is the "
        "10-bit 4 + 6 one without a fit, and the model's factor on that string is given beside its printed one. "
        "The last column gives the worst INL sigma that each case would have at the chosen design's matching "
        f"area ({CHOSEN.total_area:.0f} um^2, the area that the sheet term alone would need).",
        "",
        "| Case | x | z | Against chosen | x = z at this x, against chosen | Against x = z, same x "
        "| Against x = z, same x, 4 + 6 string, no fit | Printed | Worst INL sigma |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in table:
        printed = f"{row['printed']:g}" if row["printed"] is not None else ""
        lines.append(f"| {row['case']} | {row['x']:.3f} | {row['z']:.3f} | {row['chosen']:.2f} | {row['share']:.2f} "
                     f"| {row['same x']:.2f} | {row['paper string']:.2f} | {printed} | {row['sigma']:.4f} LSB |")
    lines += [
        "",
        "| Case | Source of x and z |",
        "|---|---|",
    ]
    lines += [f"| {row['case']} | {row['source']} |" for row in table]
    small, large = table[1], table[2]
    rounded = [paper_string(x, z, x, x) for x, z in PAPER_ROUNDED]
    lines += [
        "",
        "The reference document reads its die photograph as x 0.13, z 0.97 and Van de Plassche as x 0.91, z 0.97, "
        "and prints 7 and 1.05 against x = z at the same x. The model gives "
        f"{small['paper string']:.2f} and {large['paper string']:.2f} on the same string, for x 0.127 and 0.909 at "
        "z 0.975. Against the chosen design the small coarse array needs "
        f"{small['chosen']:.2f} times the area and the large one {large['chosen']:.2f} times, of which "
        f"{large['share']:.2f} comes from the fine string's share of area alone. Without the endpoint fit "
        f"(ends at codes 0 and 256) the same two factors are {small['no fit']:.2f} and {large['no fit']:.2f}. "
        f"At the reference document's rounded x 0.13, z 0.97 and x 0.91, z 0.97 the model gives {rounded[0]:.2f} "
        f"and {rounded[1]:.2f} on its string. The design review (review of the first cut, finding N5) quotes about "
        f"7.4 and 1.7 times against the chosen design. The first agrees, and the second is the figure without the "
        f"fit ({large['no fit']:.2f}), while the fit over codes {FIT[0]} to {FIT[1]} gives {large['chosen']:.2f}.",
        "",
        "Equal areas are taken at z 0.975, so that the row keeps the impedance of both named cases and changes "
        "the area split alone, and at x = z = 0.5 as the best that equal areas can do.",
        "",
        "## Figure 6 of the reference document",
        "",
        "The text of figure 6 gives area overheads at a coarse area of one tenth of the total (x = 0.1): 10 % at "
        "R_F = 0.04 R_C, 50 % at R_F = R_C and over 400 % at R_F = 10 R_C. Read as R_F the resistance of one fine "
        "string and R_C that of one coarse resistor, z = R_F / (R_F + R_C). The model's overheads on the 4 + 6 "
        "string against x = z = 0.1 are:",
        "",
        "| R_F / R_C | z | Model factor | Printed factor | z for the printed factor | R_F / R_C for it "
        "| z, R_F one fine unit | Model factor there |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in sixth:
        needed = ("none", "none")
        if row["needed z"] is not None:
            needed = (f"{row['needed z']:.4f}", f"{row['needed ratio']:.4f}")
        printed = f"over {row['printed']:g}" if row["printed"] >= 5 else f"{row['printed']:g}"
        lines.append(f"| {row['ratio']:g} | {row['z']:.4f} | {row['overhead']:.2f} | {printed} "
                     f"| {needed[0]} | {needed[1]} | {row['unit z']:.4f} | {row['unit overhead']:.2f} |")
    lines += [
        "",
        "The printed overheads cannot be mapped onto x and z. Under the first reading the model agrees with "
        f"\"more than 400 %\" at R_F = 10 R_C ({(sixth[2]['overhead'] - 1) * 100:.0f} %), but gives "
        f"{(sixth[0]['overhead'] - 1) * 100:.0f} % where 10 % is printed and "
        f"{(sixth[1]['overhead'] - 1) * 100:.0f} % where 50 % is printed, and the resistance ratios that would "
        "give the printed overheads are not one scale away from 0.04, 1 and 10. Reading R_F as one fine unit "
        "(a fine string of 64 R_F) is worse, because R_F = 0.04 R_C then already costs "
        f"{(sixth[0]['unit overhead'] - 1) * 100:.0f} %. The figure itself is not in the text copy of the "
        "reference document, "
        "so its axes could not be read, and no row of the table above rests on it.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="area of named allocations against the chosen one")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args()

    # tabulate the named cases
    table = rows()
    print(f"{'case':<30} {'x':>6} {'z':>6} {'chosen':>7} {'share':>6} {'same x':>7} {'4+6':>6} {'printed':>7}")
    for row in table:
        printed = f"{row['printed']:g}" if row["printed"] is not None else "-"
        print(f"{row['case']:<30} {row['x']:6.3f} {row['z']:6.3f} {row['chosen']:7.2f} {row['share']:6.2f} "
              f"{row['same x']:7.2f} {row['paper string']:6.2f} {printed:>7}")

    # map the figure 6 text
    sixth = figure_six()
    print(f"figure 6 at x = {FIGURE_SIX_SHARE}:")
    for row in sixth:
        needed = "no z" if row["needed z"] is None else f"z {row['needed z']:.4f}"
        print(f"  R_F/R_C {row['ratio']:g}: z {row['z']:.4f}, model {row['overhead']:.2f}, printed "
              f"{row['printed']:g}, which needs {needed}")

    # write the run page
    stamp = datetime.now(timezone.utc).strftime("%a %b %d %H:%M:%S UTC %Y")
    options.output.write_text(page(table, sixth, stamp))
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main()
