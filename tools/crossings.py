"""Runs each bench once at the corner crossings that the supply and temperature ranges allow"""

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/leyladder.toml"
LIMITS = "signoff/leyladder.limits.toml"
FOLDER = pathlib.Path("build/crossings")

# process, supply, temperature and passives of each crossing
CROSSINGS = [
    ("ff_3v0_hot_bcs", "ff", 3.0, 125, "bcs"),
    ("ff_3v0_hot_wcs", "ff", 3.0, 125, "wcs"),
    ("ss_3v0_cold_bcs", "ss", 3.0, -40, "bcs"),
    ("ss_3v0_hot_bcs", "ss", 3.0, 125, "bcs"),
    ("ff_3v6_cold_wcs", "ff", 3.6, -40, "wcs"),
    ("ff_3v0_cold_bcs", "ff", 3.0, -40, "bcs"),
    ("fs_3v0_cold_wcs", "fs", 3.0, -40, "wcs"),
    ("sf_3v0_hot_bcs", "sf", 3.0, 125, "bcs"),
]

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,|$)")


def project():
    return tomllib.loads((ROOT / CONFIG).read_text())


def quote(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(quote(item) for item in value) + "]"
    return str(value)


def configuration(data):
    """A throw-away configuration: the project's benches, schematics only, the crossings as corners."""
    vref = 1.2
    lines = [
        "# Written by tools/crossings.py; not committed, written again on every run.",
        f'include = "{LIMITS}"',
        'name = "crossings"',
        "",
    ]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f'hbt = "{passives}"',
            f"params = {{ vref = {vref} }}",
            "",
        ]

    # keep the schematics, even where the project has a layout key
    library = {key: value for key, value in data["library"].items() if key in ("cells", "schematic")}
    lines.append("[library]")
    lines += [f"{key} = {quote(value)}" for key, value in library.items()]
    lines.append("")
    if "spice" in data:
        lines.append("[spice]")
        lines += [f"{key} = {quote(value)}" for key, value in data["spice"].items()]
        lines.append("")
    for bench in data.get("bench", []):
        lines.append("[[bench]]")
        lines += [f"{key} = {quote(value)}" for key, value in bench.items()]
        lines.append("")
    return "\n".join(lines)


def limits():
    """Limit text of each figure, from the specification's rows."""
    data = tomllib.loads((ROOT / LIMITS).read_text())
    found = {}
    for row in data.get("spec", []):
        bench, figure = row["figure"].split(".", 1)
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']}")
        if "max" in row:
            parts.append(f"at most {row['max']}")
        text = " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")
        if row.get("stretch"):
            text = f"stretch {text}"
        found.setdefault((bench, figure), []).append(text)
    return {key: ", ".join(texts) for key, texts in found.items()}


def simulate(config, bench, corner, signoff):
    out = FOLDER / "runs" / f"{bench}.{corner}"
    command = [signoff, "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.out").write_text(run.stdout + run.stderr)
    figures = {}
    prefix = f"{bench} {corner}:"
    for line in run.stdout.splitlines():
        if line.startswith(prefix):
            for name, value in FIGURE.findall(line[len(prefix):].strip()):
                figures[name] = value
    return bench, corner, run.returncode, seconds, figures, " ".join(command)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="*", help="default: every bench of the configuration")
    parser.add_argument("--corners", nargs="*", help="default: every crossing")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim processes at once, 2 at most")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    data = project()
    names = [bench["name"] for bench in data.get("bench", [])]
    benches = args.benches or names
    unknown = sorted(set(benches) - set(names))
    if unknown:
        parser.error(f"no such bench in {CONFIG}: {', '.join(unknown)}")
    corners = args.corners or [crossing[0] for crossing in CROSSINGS]
    unknown = sorted(set(corners) - {crossing[0] for crossing in CROSSINGS})
    if unknown:
        parser.error(f"no such crossing: {', '.join(unknown)}")

    # write the configuration
    config = FOLDER / "crossings.toml"
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text(configuration(data))
    check = subprocess.run([args.signoff, "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        print(f"crossings: signoff does not accept {config}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {config}, {len(benches)} benches at {len(corners)} crossings, {args.jobs} at once", flush=True)

    # run each bench at each crossing
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    bars = limits()
    failed = 0
    lines = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(simulate, config, bench, corner, args.signoff) for bench in benches for corner in corners]
        for job in concurrent.futures.as_completed(jobs):
            bench, corner, code, seconds, figures, command = job.result()
            if code != 0 or not figures:
                failed += 1
                print(f"crossings: {bench} at {corner} FAILED (exit {code}, {len(figures)} figures, "
                      f"log in {FOLDER}/runs/{bench}.{corner}/sim.out)", flush=True)
            else:
                print(f"crossings: {bench} at {corner} done in {seconds:.0f} s", flush=True)
            for name, value in figures.items():
                limit = bars.get((bench, name), "")
                lines.append(f"| {bench} | {corner} | {name} | {value} | {limit} | {seconds:.0f} |")
            if code != 0 or not figures:
                lines.append(f"| {bench} | {corner} | (no figure, exit {code}) | | | {seconds:.0f} |")

    # print the table
    table = [
        f"Schematic figures, no mismatch, `python3 -m tools.crossings` started {started}; not a sign-off.",
        "",
        "| Bench | Crossing | Figure | Value | Limit of the specification | Wall s |",
        "|---|---|---|---|---|---|",
        *sorted(lines),
        "",
    ]
    out = ROOT / FOLDER / "table.md"
    with out.open("a") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"crossings: table appended to {FOLDER}/table.md")
    if failed:
        print(f"crossings: {failed} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
