"""Compares the linearity bench with the whole top level solved alone at single codes"""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from circuits import generate_top as top
from measure import linearity
from tools.crossings import quote, write_configuration

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/leyladder.toml"
LIMITS = "signoff/leyladder.limits.toml"
FOLDER = pathlib.Path("build/linearity-check")
CODES = (32, 64, 127, 128, 200, 255)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BITS = range(7, -1, -1)

FIGURE = re.compile(r"^(vout|tree)_code(\d+)_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


def whole_top_deck(codes, rshunt):
    """The whole top level at each code in turn, one operating point a code, code pins through 1 kohm."""
    lines = [
        "whole DAC top level, one operating point a code",
        "* Written by tools/linearity_check.py; not committed, written again on every run.",
        *top.bench_preamble(["leyladder"]),
        "xdut VDD 0 VREFH 0 EN D7 D6 D5 D4 D3 D2 D1 D0 VOUT leyladder",
        "* enabled: EN follows VDD through 1 kohm",
        "ren VDD EN 1k",
        "cload VOUT 0 10p",
        "",
        "* code pins through 1 kohm, each at VDD times its bit control voltage, which alter sets",
    ]
    for bit in BITS:
        lines.append(f"vb{bit} BIT{bit} 0 0")
        lines.append(f"bd{bit} D{bit}_SOURCE 0 v = {{vdd}} * v(BIT{bit})")
        lines.append(f"rd{bit} D{bit}_SOURCE D{bit} 1k")
    lines += [
        "",
        ".options klu",
        "",
        ".control",
        "* no transient fallback for a failed operating point",
        "optran 1 1 1 0 1u 0",
        "option reltol=1e-6 vntol=1e-8",
        "set numdgt=10",
    ]
    if rshunt:
        lines += [
            "* the linearity bench's shunt, without which the operating point at code 255 fails at ff_cold",
            f"option rshunt={rshunt}",
        ]
    for code in codes:
        lines.append(f"* code {code}")
        lines.append(f"echo code {code} starts")
        lines += [f"alter vb{bit} dc = {code >> bit & 1}" for bit in BITS]
        lines += [
            "op",
            f"let vout_code{code}_mv = v(VOUT) * 1000",
            f"let tree_code{code}_mv = v(xdut.TREE_OUT) * 1000",
            f"print vout_code{code}_mv",
            f"print tree_code{code}_mv",
            "rusage time",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table(name, entries):
    lines = [f"[{name}]"] + [f"{key} = {quote(value)}" for key, value in entries.items()]
    return lines + [""]


def project_configuration(data, tool, name):
    """Head of a throw-away configuration: the project's cells, layouts included, and its [spice] options."""
    lines = [
        f"# Written by tools/{tool}.py; not committed, written again on every run.",
        f'include = "{LIMITS}"',
        f'name = "{name}"',
        "",
        *table("library", data["library"]),
    ]
    for cell in data.get("cell", []):
        lines += table("[cell]", cell)
    if "spice" in data:
        lines += table("spice", data["spice"])
    return lines


def configuration(data, deck):
    """A throw-away configuration: the project's cells, layouts included, its linearity bench and the whole-top deck."""
    lines = project_configuration(data, "linearity_check", "linearity-check")
    benches = [bench for bench in data.get("bench", []) if bench["name"] == "linearity"]
    if len(benches) != 1:
        raise SystemExit(f"linearity_check: {CONFIG} must define exactly one bench named linearity")
    lines += table("[bench]", benches[0])
    lines += table("[bench]", {"name": "whole_top", "deck": str(deck)})
    return "\n".join(lines)


def analysis_seconds(text):
    """Analysis time of each operating point, from the running totals that rusage prints."""
    totals = [float(value) for value in ANALYSIS.findall(text)]
    return [later - earlier for earlier, later in zip([0.0] + totals, totals)]


def whole_top(folder, corner, codes):
    """VOUT and tree output (mV), analysis seconds and gmin-stepping count at each code of the whole-top run."""
    log = folder / "spec" / "whole_top" / corner / "run.log"
    if not log.is_file():
        raise SystemExit(f"linearity_check: {log} is missing")
    text = log.read_text()
    found = {(kind, int(code)): float(value) for kind, code, value in FIGURE.findall(text)}
    seconds = analysis_seconds(text)
    parts = re.split(r"^code (\d+) starts\s*$", text, flags=re.MULTILINE)
    fallbacks = {int(parts[k]): parts[k + 1].count("Starting dynamic gmin stepping") for k in range(1, len(parts) - 1, 2)}
    result = {}
    for index, code in enumerate(codes):
        if ("vout", code) not in found or ("tree", code) not in found or index >= len(seconds):
            raise SystemExit(f"linearity_check: the whole top level gave no answer at code {code} ({log})")
        result[code] = (found[("vout", code)], found[("tree", code)], seconds[index], fallbacks.get(code, 0))
    return result


def split(folder, corner, codes):
    """VOUT and tree output (mV) at each code from the linearity bench's sweep (tree output and buffer curve), and its analysis seconds."""
    run = folder / "spec" / "linearity" / corner
    sweep_codes, tree = linearity.read_tree(run / linearity.TREE_FILE)
    vin, vout = linearity.read_buffer(run / linearity.BUFFER_FILE)
    sweep_codes, curve, _ = linearity.compose(sweep_codes, tree, vin, vout)
    result = {}
    for code in codes:
        where = sweep_codes == code
        if where.sum() != 1:
            raise SystemExit(f"linearity_check: code {code} is not once in the linearity bench's sweep")
        result[code] = (1e3 * float(curve[where][0]), 1e3 * float(tree[where][0]))
    log = (run / "run.log").read_text()
    totals = [float(value) for value in ANALYSIS.findall(log)]
    return result, (totals[-1] if totals else float("nan"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--codes", nargs="*", type=int, default=list(CODES))
    parser.add_argument("--rshunt", default="1e14", help="shunt from every node to ground (ohm), or none")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    rshunt = None if args.rshunt == "none" else args.rshunt
    if any(not 0 <= code <= 255 for code in args.codes):
        parser.error("codes lie in 0 to 255")
    linearity_codes = [code for code in args.codes if linearity.FIRST <= code <= linearity.LAST]
    if linearity_codes != args.codes:
        parser.error(f"the linearity bench covers codes {linearity.FIRST} to {linearity.LAST} only")

    # write the deck and the configuration
    data = tomllib.loads((ROOT / CONFIG).read_text())
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    deck = FOLDER / "whole_top.sp"
    (ROOT / deck).write_text(whole_top_deck(args.codes, rshunt))
    config = FOLDER / "linearity-check.toml"
    if not write_configuration(config, configuration(data, deck), args.signoff, "linearity_check"):
        return 1
    layouts = [cell.get("layout") for cell in data.get("cell", []) if cell.get("layout")]
    for layout in layouts:
        stamp = datetime.datetime.fromtimestamp((ROOT / layout).stat().st_mtime, datetime.timezone.utc)
        print(f"linearity_check: layout {layout} of {stamp:%Y-%m-%d %H:%M UTC}", flush=True)

    # run both benches at each corner, two at once
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rows, failed = [], 0
    for corner in args.corners:
        out = FOLDER / corner
        command = [args.signoff, "sim", str(config), "linearity", "whole_top", "--corner", corner,
                   "--samples", "0", "-j", "2", "--out", str(out)]
        print(f"linearity_check: {' '.join(command)}", flush=True)
        start = time.monotonic()
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / FOLDER / f"{corner}.out").write_text(run.stdout + run.stderr)
        print(f"linearity_check: {corner} ran in {time.monotonic() - start:.0f} s, exit {run.returncode}", flush=True)
        if run.returncode != 0:
            print(run.stdout + run.stderr, file=sys.stderr)
            failed += 1
            continue
        whole = whole_top(ROOT / out, corner, args.codes)
        parts, split_seconds = split(ROOT / out, corner, args.codes)
        for code in args.codes:
            vout, tree, seconds, fallbacks = whole[code]
            split_vout, split_tree = parts[code]
            rows.append(f"| {corner} | {code} | {vout:.5f} | {split_vout:.5f} | {1e3 * (split_vout - vout):+.2f} | "
                        f"{1e3 * (split_tree - tree):+.2f} | {seconds:.1f} | {fallbacks} |")
        print(f"linearity_check: {corner} linearity bench {split_seconds:.1f} s of analysis a sample", flush=True)
        rows.append(f"| {corner} | linearity bench, one sample | | | | | {split_seconds:.1f} | |")

    # print the table
    lines = [
        f"`make linearity-check` (python3 -m tools.linearity_check), started {started}, schematic cells with the "
        f"extracted array ({', '.join(layouts) or 'no layout'}), no mismatch, "
        f"whole top level {'with rshunt ' + rshunt + ' ohm' if rshunt else 'without rshunt'}.",
        "",
        "| Corner | Code | Whole top VOUT (mV) | Linearity bench VOUT (mV) | Bench minus whole top, VOUT (uV) | "
        "Bench minus whole top, tree output (uV) | Analysis s | gmin stepping |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    text = "\n".join(lines)
    (ROOT / FOLDER / "table.md").write_text(text)
    print(text)
    print(f"linearity_check: table in {FOLDER}/table.md")
    if failed:
        print(f"linearity_check: {failed} corners failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
