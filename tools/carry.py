"""Carry glitch and one-code steps at every corner"""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from benches import generate_carry
from tools.crossings import write_configuration
from tools.datasheet import DatasheetError, replace_between
from tools.linearity_check import project_configuration, table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/leyladder.toml"
LIMITS = "signoff/leyladder.limits.toml"
FOLDER = pathlib.Path("build/carry")
RECORD = pathlib.Path("runs/carry.md")
DATASHEET = pathlib.Path("doc/datasheet.md")
BEGIN = "<!-- carry figures: written by tools/carry.py, do not edit by hand -->"
END = "<!-- end of carry figures -->"
POST = "python3 -m measure.carry"
EDGES = ("up", "down")
PER_EDGE = ("peak_mv", "overshoot_mv", "settle_us", "area_nvs", "abs_area_nvs")
WANTED = tuple(f"{edge}_{name}" for edge in EDGES for name in PER_EDGE) + ("peak_mv", "settle_us", "area_nvs")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,|$)")
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)

# what each step exercises, by its lower code
STEPS = {
    127: "the carry into the upper half: every bit changes, both codes in the tree's left column",
    71: "from a left-column group into a right-column group, onto crossover tap T72",
    7: "from the lowest left-column group into a right-column group, onto crossover tap T8, near ground",
    15: "between two right-column groups, onto coarse junction T16",
}


def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]


def benches():
    """Bench name and deck of each step, in the order of generate_carry.PAIRS."""
    return [(generate_carry.name(low), f"benches/{generate_carry.name(low)}.sp", low) for low in generate_carry.PAIRS]


def configuration(data):
    """A throw-away configuration: the project's cells and layouts, its [spice] options and the carry benches alone."""
    lines = project_configuration(data, "carry", "carry")
    for name, deck, _ in benches():
        lines += table("[bench]", {"name": name, "deck": deck, "post": POST})
    return "\n".join(lines)


def figures(text, bench, corner):
    """The figures that signoff sim printed for one bench at one corner."""
    found = {}
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if line.startswith(prefix):
            found.update(FIGURE.findall(line[len(prefix):].replace(" ", "")))
    return found


def values(found):
    """Each edge's figures as numbers, so that a garbled one fails."""
    return {edge: {name: float(found[f"{edge}_{name}"]) for name in PER_EDGE} for edge in EDGES}


def step_name(low, edge):
    return f"{low} to {low + 1}" if edge == "up" else f"{low + 1} to {low}"


def row(corner, low, edge, value):
    return (f"| {step_name(low, edge)} | {corner} | {value['peak_mv']:+.2f} | {value['overshoot_mv']:+.2f} | "
            f"{value['settle_us']:.3f} | {value['area_nvs']:+.3f} | {value['abs_area_nvs']:.3f} |")


def worst(results, low):
    """Worst of the corners and both edges of one step: (figure, corner, edge) for each figure."""
    cases = [(corner, edge, value) for (corner, step), edges in results.items() if step == low
             for edge, value in edges.items()]

    def pick(name, key):
        corner, edge, value = max(cases, key=lambda case: key(case[2][name]))
        return value[name], corner, edge

    return {
        "peak_mv": pick("peak_mv", abs),
        "overshoot_mv": pick("overshoot_mv", abs),
        "settle_us": pick("settle_us", float),
        "area_nvs": pick("area_nvs", abs),
        "abs_area_nvs": pick("abs_area_nvs", float),
    }


def summary(results):
    """The datasheet's table: the worst of every corner and both edges, for each step."""
    lines = [
        "| Step and back | Largest peak (mV) | Largest overshoot (mV) | Longest settling to 2.3 mV (us) "
        "| Largest net area (nV s) | Largest absolute area (nV s) |",
        "|---|---|---|---|---|---|",
    ]
    for low in generate_carry.PAIRS:
        found = worst(results, low)
        cells = []
        for name, form in (("peak_mv", "+.2f"), ("overshoot_mv", "+.2f"), ("settle_us", ".3f"), ("area_nvs", "+.3f"),
                           ("abs_area_nvs", ".3f")):
            value, corner, edge = found[name]
            cells.append(f"{value:{form}} ({corner}, {edge})")
        lines.append(f"| {low} to {low + 1} | " + " | ".join(cells) + " |")
    return lines


def simulated_extractions(folder, bench, corner):
    """Cells whose extracted netlist the deck included, or None when its cells file is missing."""
    cells = ROOT / folder / "spec" / bench / corner / "cells.spice"
    if not cells.is_file():
        return None
    return set(EXTRACTED.findall(cells.read_text()))


def record(results, chosen, command, started, drawn, schematic, folder, seconds):
    window = (generate_carry.EDGES_US[1] - generate_carry.EDGES_US[0])
    rows = [row(corner, low, edge, results[corner, low][edge])
            for low in generate_carry.PAIRS for edge in EDGES for corner in chosen]
    lines = [
        "# Carry glitch and one-code steps",
        "",
        "At a code step, gate feedthrough of the drivers kicks the taps and the tree's inner nodes, and VOUT "
        "glitches before it settles to its new level. The carry from code 127 to 128 changes every bit, so every "
        "level of the tree changes state at once. The other steps reach the parts of the tree that the carry and "
        "the settling step (64 to 128, left column only) leave out: the right column, whose level-2 nodes run "
        "around the array, a crossover tap (T16k+8) and a coarse junction (T16k).",
        "",
        "| Step | What it exercises | Deck |",
        "|---|---|---|",
        *[f"| {low} to {low + 1} and back | {STEPS[low]} | benches/{generate_carry.name(low)}.sp |"
          for low in generate_carry.PAIRS],
        "",
        "benches/generate_carry.py types out one deck a step. Each holds the whole DAC, steps the code up one at "
        f"{generate_carry.EDGES_US[0]:g} us and back at {generate_carry.EDGES_US[1]:g} us, with code pins D7..D0 "
        f"through 1 kohm with {generate_carry.EDGE_NS} ns edges, into 10 pF, and holds the time step to 1 ns.",
        "",
        f"measure/carry.py takes each edge's window of {window:g} us, from the start of the code edge to the next "
        "edge or the end of the run, and the final level as VOUT at the window's end. It gives:",
        "",
        "| Figure | Definition |",
        "|---|---|",
        "| peak | deviation of VOUT from the final level of largest magnitude in the window, with its sign |",
        "| overshoot | excursion beyond the span of the levels before the edge and at the window's end, with its sign |",
        "| settled | time from the edge until VOUT stays within 2.3 mV of the final level |",
        f"| net area | integral of VOUT less the final level over the whole {window:g} us window, with its sign (nV s) |",
        "| absolute area | the same integral of the magnitude (nV s) |",
        "",
        "Both the peak and the areas hold the code step itself, since VOUT starts one LSB (4.69 mV) from its "
        "final level: below it on the up edge and above it on the down edge. A step of one LSB that settled "
        "with a time constant of 10 ns would alone give a net area of 0.047 nV s, negative up and positive down. "
        "The overshoot gives the glitch alone.",
        "",
        "Every drawn block is extracted as signoff/leyladder.toml gives it: " + "; ".join(drawn) + ". "
        f"signoff writes the netlists it simulates to {folder}/netlists, and tools/carry.py checks that each "
        "deck at each corner included exactly these extractions. Schematic: " + (", ".join(schematic) or "none")
        + ". The routes between blocks carry the top level's estimated loads. No mismatch.",
        "",
        "| Edge | Corner | Peak (mV) | Overshoot (mV) | Settled to 2.3 mV (us) | Net area (nV s) "
        "| Absolute area (nV s) |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        "The worst of the corners and both edges of each step, as the datasheet gives them:",
        "",
        *summary(results),
        "",
        f"Command: {command}, run {started}, {seconds:.0f} s wall, two simulations at once.",
        "",
        "Earlier runs of the carry from 127 to 128 alone, with windows of 4 us: the run of Fri Dec 25 09:20:30 UTC "
        "2026 (`python3 -m tools.carry`, extracted array, tree and drivers, 505 s wall) gave overshoots of -0.12 to "
        "+0.57 mV up and -0.80 to -4.69 mV down, settled within 0.021 to 0.030 us up and 0.021 to 0.152 us down. "
        "Before the tree and drivers were drawn, the run of Fri Dec 25 03:41:54 UTC 2026 (extracted array, tree and "
        "drivers schematic, with estimated wire loads on the tree's inner nodes and 80 fF on each of the 16 gate "
        "lines) gave overshoots of +1.90 to +3.29 mV up and -6.19 to -8.99 mV down, settled within 0.025 to "
        "0.202 us up and 0.190 to 0.261 us down, and measured no area.",
        "",
        "This page is written by tools/carry.py on every run.",
        "",
    ]
    return "\n".join(lines)


def datasheet_block(results, chosen, started):
    return [
        f"`make carry` (runs/carry.md, run {started}, no mismatch), worst of the corners "
        f"{', '.join(chosen)} and of the step up and back down:",
        "",
        *summary(results),
    ]


def write_datasheet(path, block):
    """Put the block between the datasheet's markers; False when the markers are not there once each."""
    try:
        replace_between(path, BEGIN, END, "\n".join(block))
    except DatasheetError:
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", help="default: every corner of the specification")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--no-record", action="store_true",
                        help="print the tables without writing runs/carry.md and the datasheet")
    args = parser.parse_args(argv)
    names = corners()
    chosen = args.corners or names
    unknown = sorted(set(chosen) - set(names))
    if unknown:
        parser.error(f"no such corner in {LIMITS}: {', '.join(unknown)}")

    # write the configuration
    data = tomllib.loads((ROOT / CONFIG).read_text())
    config = FOLDER / "carry.toml"
    if not write_configuration(config, configuration(data), args.signoff, "carry"):
        return 1
    drawn, extracted = [], set()
    for cell in data.get("cell", []):
        layout = cell.get("layout")
        if not layout:
            continue
        if not (ROOT / layout).is_file():
            print(f"carry: {layout} is missing, so {cell['name']} cannot be extracted", file=sys.stderr)
            return 1
        stamp = datetime.datetime.fromtimestamp((ROOT / layout).stat().st_mtime, datetime.timezone.utc)
        drawn.append(f"{cell['name']} from {layout} of {stamp:%Y-%m-%d %H:%M UTC}, "
                     f"parasitics \"{cell.get('parasitics', 'c')}\"")
        extracted.add(cell["name"])
        print(f"carry: extracted {drawn[-1]}", flush=True)
    schematic = [name for name in data["library"]["cells"] if name not in extracted]
    print(f"carry: wrote {config}", flush=True)

    # run every step at every corner, two simulations at once
    out = FOLDER / "run"
    command = [args.signoff, "sim", str(config), *[name for name, _, _ in benches()], "--corner", ",".join(chosen),
               "--samples", "0", "-j", "2", "--out", str(out)]
    print(f"carry: {' '.join(command)}", flush=True)
    started = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True).stdout.strip()
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / FOLDER / "sim.out").write_text(run.stdout + run.stderr)
    print(f"carry: signoff sim exit {run.returncode} after {seconds:.0f} s, log in {FOLDER}/sim.out", flush=True)

    # collect the figures of each step and corner
    results, failed = {}, 0
    for bench, _, low in benches():
        for corner in chosen:
            found = figures(run.stdout, bench, corner)
            missing = [name for name in WANTED if name not in found]
            if missing:
                failed += 1
                print(f"carry: {bench} at {corner} gave no {', '.join(missing)} "
                      f"(run folder {out}/spec/{bench}/{corner})", file=sys.stderr)
                continue
            print(f"carry: {bench} {corner} " + ", ".join(f"{name} {found[name]}" for name in WANTED), flush=True)
            used = simulated_extractions(out, bench, corner)
            if used != extracted:
                failed += 1
                print(f"carry: {bench} at {corner} simulated the extraction of "
                      f"{', '.join(sorted(used or [])) or 'no cell'}, expected {', '.join(sorted(extracted))}",
                      file=sys.stderr)
                continue
            try:
                results[corner, low] = values(found)
            except ValueError as error:
                failed += 1
                print(f"carry: {bench} at {corner} gave a figure that is no number: {error}", file=sys.stderr)
    cases = len(benches()) * len(chosen)
    if run.returncode != 0 or failed:
        print(run.stdout[-3000:] + run.stderr[-3000:], file=sys.stderr)
        print(f"carry: {failed} of {cases} steps and corners gave no figures, signoff sim exit {run.returncode}",
              file=sys.stderr)
        return 1

    # write the record and the datasheet's table
    words = argv if argv is not None else sys.argv[1:]
    command = " ".join(["python3 -m tools.carry", *words])
    shown = f"`{command}` (the recipe of `make carry`)" if not words else f"`{command}`"
    text = record(results, chosen, shown, started, drawn, schematic, out, seconds)
    block = datasheet_block(results, chosen, started)
    print(text)
    print("\n".join(block))
    if args.no_record:
        return 0
    (ROOT / RECORD).write_text(text)
    print(f"carry: wrote {RECORD}")
    if not write_datasheet(ROOT / DATASHEET, block):
        print(f"carry: {DATASHEET} does not hold the markers once each, so its carry table was not written",
              file=sys.stderr)
        return 1
    print(f"carry: wrote the carry table of {DATASHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
