"""Carry glitch at every corner"""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from tools.crossings import write_configuration
from tools.linearity_check import project_configuration, table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/leyladder.toml"
LIMITS = "signoff/leyladder.limits.toml"
FOLDER = pathlib.Path("build/carry")
RECORD = pathlib.Path("runs/carry.md")
DECK = "benches/carry.sp"
POST = "python3 -m measure.carry"
EDGES = {"up": "127 to 128", "down": "128 to 127"}
PER_EDGE = ("peak_mv", "overshoot_mv", "settle_us", "area_nvs", "abs_area_nvs")
WANTED = tuple(f"{edge}_{name}" for edge in EDGES for name in PER_EDGE) + ("peak_mv", "settle_us", "area_nvs")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,|$)")
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)


def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]


def configuration(data):
    """A throw-away configuration: the project's cells and layouts, its [spice] options and the carry bench alone."""
    lines = project_configuration(data, "carry", "carry")
    lines += table("[bench]", {"name": "carry", "deck": DECK, "post": POST})
    return "\n".join(lines)


def figures(text, corner):
    """The carry figures that signoff sim printed for one corner."""
    found = {}
    prefix = f"carry {corner}:"
    for line in text.splitlines():
        if line.startswith(prefix):
            found.update(FIGURE.findall(line[len(prefix):].replace(" ", "")))
    return found


def row(corner, edge, found):
    """One table row, the figures parsed as numbers so that a garbled one fails."""
    value = {name: float(found[f"{edge}_{name}"]) for name in PER_EDGE}
    return (f"| {corner} | {EDGES[edge]} | {value['peak_mv']:+.2f} | {value['overshoot_mv']:+.2f} | "
            f"{value['settle_us']:.3f} | {value['area_nvs']:+.3f} | {value['abs_area_nvs']:.3f} |")


def simulated_extractions(folder, corner):
    """Cells whose extracted netlist the corner's deck included, or None when its cells file is missing."""
    cells = ROOT / folder / "spec" / "carry" / corner / "cells.spice"
    if not cells.is_file():
        return None
    return set(EXTRACTED.findall(cells.read_text()))


def record(rows, command, started, drawn, schematic, folder, seconds):
    lines = [
        "# Carry glitch",
        "",
        "At the carry from code 127 to 128 every bit of the code changes, so every level of the switch tree "
        "changes state at once. Gate feedthrough kicks the taps and the tree output, and VOUT glitches before "
        "it settles to its new level. benches/carry.sp steps the whole DAC from code 127 to 128 at 1 us and "
        "back at 5 us, code pins D7..D0 through 1 kohm with 2 ns edges, into 10 pF, with the time step held "
        "to 1 ns.",
        "",
        "measure/carry.py takes each edge's window of 4 us, from the start of the code edge to the next edge or "
        "the end of the run, and the final level as VOUT at the window's end. It gives:",
        "",
        "| Figure | Definition |",
        "|---|---|",
        "| peak | deviation of VOUT from the final level of largest magnitude in the window, with its sign |",
        "| overshoot | excursion beyond the span of the levels before the edge and at the window's end, with its sign |",
        "| settled | time from the edge until VOUT stays within 2.3 mV of the final level |",
        "| net area | integral of VOUT less the final level over the whole 4 us window, with its sign (nV s) |",
        "| absolute area | the same integral of the magnitude (nV s) |",
        "",
        "Both the peak and the areas hold the code step itself, since VOUT starts one LSB (4.69 mV) from its "
        "final level: below it on the up edge and above it on the down edge. A step of one LSB that settled "
        "with a time constant of 10 ns would alone give a net area of 0.047 nV s, negative up and positive down. "
        "The overshoot gives the glitch alone.",
        "",
        "Every drawn block is extracted as signoff/leyladder.toml gives it: " + "; ".join(drawn) + ". "
        f"signoff writes the netlists it simulates to {folder}/netlists, and tools/carry.py checks that each "
        "corner's deck included exactly these extractions. Schematic: " + (", ".join(schematic) or "none") + ". "
        "The routes between blocks carry the top level's estimated loads. No mismatch.",
        "",
        "| Corner | Edge | Peak (mV) | Overshoot (mV) | Settled to 2.3 mV (us) | Net area (nV s) "
        "| Absolute area (nV s) |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"Command: {command}, run {started}, {seconds:.0f} s wall, two corners at once.",
        "",
        "Before the tree and drivers were drawn, the run of Fri Dec 25 03:41:54 UTC 2026 (`python3 -m tools.carry`, "
        "extracted array, tree and drivers schematic, with estimated wire loads on the tree's inner nodes and 80 fF "
        "on each of the 16 gate lines) gave "
        "overshoots of +1.90 to +3.29 mV up and -6.19 to -8.99 mV down, settled within 0.025 to 0.202 us up and "
        "0.190 to 0.261 us down, and measured no area.",
        "",
        "This page is written by tools/carry.py on every run.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", help="default: every corner of the specification")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--no-record", action="store_true", help="print the table without writing runs/carry.md")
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

    # run every corner, two at once
    out = FOLDER / "run"
    command = [args.signoff, "sim", str(config), "carry", "--corner", ",".join(chosen),
               "--samples", "0", "-j", "2", "--out", str(out)]
    print(f"carry: {' '.join(command)}", flush=True)
    started = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True).stdout.strip()
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / FOLDER / "sim.out").write_text(run.stdout + run.stderr)
    print(f"carry: signoff sim exit {run.returncode} after {seconds:.0f} s, log in {FOLDER}/sim.out", flush=True)

    # collect the figures of each corner
    rows, failed = [], 0
    for corner in chosen:
        found = figures(run.stdout, corner)
        missing = [name for name in WANTED if name not in found]
        if missing:
            failed += 1
            print(f"carry: {corner} gave no {', '.join(missing)} (run folder {out}/spec/carry/{corner})", file=sys.stderr)
            continue
        print(f"carry: {corner} " + ", ".join(f"{name} {found[name]}" for name in WANTED), flush=True)
        used = simulated_extractions(out, corner)
        if used != extracted:
            failed += 1
            print(f"carry: {corner} simulated the extraction of {', '.join(sorted(used or [])) or 'no cell'}, "
                  f"expected {', '.join(sorted(extracted))}", file=sys.stderr)
            continue
        try:
            rows += [row(corner, edge, found) for edge in EDGES]
        except ValueError as error:
            failed += 1
            print(f"carry: {corner} gave a figure that is no number: {error}", file=sys.stderr)
    if run.returncode != 0 or failed:
        print(run.stdout[-3000:] + run.stderr[-3000:], file=sys.stderr)
        print(f"carry: {failed} of {len(chosen)} corners gave no figures, signoff sim exit {run.returncode}", file=sys.stderr)
        return 1

    # write the record
    words = argv if argv is not None else sys.argv[1:]
    command = " ".join(["python3 -m tools.carry", *words])
    shown = f"`{command}` (the recipe of `make carry`)" if not words else f"`{command}`"
    text = record(rows, shown, started, drawn, schematic, out, seconds)
    print(text)
    if not args.no_record:
        (ROOT / RECORD).write_text(text)
        print(f"carry: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
