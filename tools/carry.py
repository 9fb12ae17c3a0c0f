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
WANTED = ("up_peak_mv", "down_peak_mv", "up_settle_us", "down_settle_us", "peak_mv", "settle_us",
          "up_overshoot_mv", "down_overshoot_mv")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,|$)")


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


def record(rows, command, started, layouts, seconds):
    lines = [
        "# Carry glitch",
        "",
        "At the carry from code 127 to 128 every bit of the code changes, so every level of the switch tree "
        "changes state at once. Gate feedthrough kicks the taps and the tree output, and VOUT glitches before "
        "it settles to its new level. benches/carry.sp steps the whole DAC from code 127 to 128 at 1 us and "
        "back at 5 us, code pins D7..D0 through 1 kohm with 2 ns edges, into 10 pF, with the time step held "
        "to 1 ns. measure/carry.py takes, for each edge, the largest deviation of VOUT from its level at the "
        "end of the 4 us window (with its sign) and the time from the code edge until VOUT stays within 2.3 mV "
        "of that level.",
        "",
        "Note that the peak of the up edge holds the step itself, since VOUT starts one LSB (4.69 mV) below "
        "its final level. The overshoot columns give the glitch alone, as the excursion beyond the span of the "
        "levels before and after the edge.",
        "",
        f"Extracted array ({', '.join(layouts) or 'no layout'}); tree, drivers, buffer and bias schematic. "
        "No mismatch.",
        "",
        "| Corner | Peak, up (mV) | Peak, down (mV) | Settled to 2.3 mV, up (us) | Settled to 2.3 mV, down (us) "
        "| Overshoot, up (mV) | Overshoot, down (mV) |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"Command: {command}, run {started}, {seconds:.0f} s wall, two corners at once.",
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
    layouts = []
    for cell in data.get("cell", []):
        layout = cell.get("layout")
        if not layout:
            continue
        if not (ROOT / layout).is_file():
            print(f"carry: {layout} is missing, so the array cannot be extracted", file=sys.stderr)
            return 1
        stamp = datetime.datetime.fromtimestamp((ROOT / layout).stat().st_mtime, datetime.timezone.utc)
        layouts.append(f"{layout} of {stamp:%Y-%m-%d %H:%M UTC}, parasitics \"{cell.get('parasitics', 'c')}\"")
        print(f"carry: layout {layouts[-1]}", flush=True)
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
        rows.append(f"| {corner} | {found['up_peak_mv']} | {found['down_peak_mv']} | "
                    f"{found['up_settle_us']} | {found['down_settle_us']} | "
                    f"{found['up_overshoot_mv']} | {found['down_overshoot_mv']} |")
    if run.returncode != 0 or failed:
        print(run.stdout[-3000:] + run.stderr[-3000:], file=sys.stderr)
        print(f"carry: {failed} of {len(chosen)} corners gave no figures, signoff sim exit {run.returncode}", file=sys.stderr)
        return 1

    # write the record
    words = argv if argv is not None else sys.argv[1:]
    command = " ".join(["python3 -m tools.carry", *words])
    shown = f"`{command}` (the recipe of `make carry`)" if not words else f"`{command}`"
    text = record(rows, shown, started, layouts, seconds)
    print(text)
    if not args.no_record:
        (ROOT / RECORD).write_text(text)
        print(f"carry: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
