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

MISSED = re.compile(r"^row \S+, missed ", re.MULTILINE)
# signoff sim's own verdict of each row it judges, e.g. "row settle, met on the schematic: ... at CORNER"
JUDGED = re.compile(r"^row (\S+), (met|missed) ", re.MULTILINE)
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


def write_configuration(config, text, signoff, tool):
    """Write a throw-away configuration and have signoff read it; False, with its complaint printed, if it refuses."""
    (ROOT / config).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text(text)
    check = subprocess.run([signoff, "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        print(f"{tool}: signoff does not accept {config}", file=sys.stderr)
        return False
    return True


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


def rows():
    """The specification's rows as (name, bench, figure, min, max, unit, kind), kind binding, stretch or typical."""
    data = tomllib.loads((ROOT / LIMITS).read_text())
    found = []
    for row in data.get("spec", []):
        bench, figure = row["figure"].split(".", 1)
        if row.get("stretch"):
            kind = "stretch"
        elif row.get("corners") == ["tt"]:
            kind = "typical"
        else:
            kind = "binding"
        found.append((row["name"], bench, figure, row.get("min"), row.get("max"), row.get("unit", ""), kind))
    return found


def bar(low, high, unit):
    parts = ([f"at least {low}"] if low is not None else []) + ([f"at most {high}"] if high is not None else [])
    return " and ".join(parts) + (f" {unit}" if unit else "")


def verdict(judged, kind):
    """Outcome of one row at one crossing from signoff sim's own verdict; rows it left unjudged say so."""
    if judged is None:
        return "not judged"
    if judged == "met":
        return "pass"
    return {"binding": "MISS", "stretch": "stretch miss", "typical": "over (typical-only row)"}[kind]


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
    judged = dict(JUDGED.findall(run.stdout))
    return bench, corner, run.returncode, seconds, figures, judged, " ".join(command), run.stdout + run.stderr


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
    if not write_configuration(config, configuration(data), args.signoff, "crossings"):
        return 1
    print(f"crossings: wrote {config}, {len(benches)} benches at {len(corners)} crossings, {args.jobs} at once", flush=True)

    # run each bench at each crossing
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    specification = [row for row in rows() if row[1] in benches]
    failed, figure_lines, results, verdicts, output = 0, [], {}, {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(simulate, config, bench, corner, args.signoff) for bench in benches for corner in corners]
        for job in concurrent.futures.as_completed(jobs):
            bench, corner, code, seconds, figures, judged, command, text = job.result()
            output[(bench, corner)] = text
            wanted = {row[2] for row in specification if row[1] == bench}
            absent = sorted(wanted - set(figures))
            # signoff sim also exits 1 when a row misses its bar, which the verdicts below show
            explained = code == 1 and MISSED.search(output[(bench, corner)]) is not None
            if (code != 0 and not explained) or not figures or absent:
                failed += 1
                print(f"crossings: {bench} at {corner} FAILED (exit {code}, {len(figures)} figures, "
                      f"missing {', '.join(absent) or 'none'}; log in {FOLDER}/runs/{bench}.{corner}/sim.out)", flush=True)
            else:
                print(f"crossings: {bench} at {corner} done in {seconds:.0f} s", flush=True)
            results[(bench, corner)] = figures
            verdicts[(bench, corner)] = judged
            shown = ", ".join(f"{name} {value}" for name, value in figures.items()) or f"none (exit {code})"
            figure_lines.append(f"| {bench} | {corner} | {shown} | {seconds:.0f} |")

    # judge each row at each crossing
    verdict_lines, misses = [], []
    for name, bench, figure, low, high, unit, kind in specification:
        cells = []
        for corner in corners:
            value = results.get((bench, corner), {}).get(figure)
            outcome = verdict(verdicts.get((bench, corner), {}).get(name), kind)
            if value is None:
                outcome = "no figure"
            cells.append(f"{value if value is not None else '-'} {outcome}")
            if outcome in ("MISS", "no figure"):
                misses.append(f"leyladder:crossing:{corner}:{name} {value if value is not None else 'no figure'}")
        verdict_lines.append(f"| {name} | {bar(low, high, unit)} | {kind} | " + " | ".join(cells) + " |")

    # print the tables
    text = "\n".join([
        f"Schematic cells, no mismatch, `{' '.join(['python3 -m tools.crossings', *(argv if argv is not None else sys.argv[1:])])}` "
        f"started {started}; not a sign-off.",
        "Each verdict is signoff sim's own. Rows that it judges only over mismatch samples are not judged with",
        "--samples 0, so their figures stand without a verdict.",
        "",
        "| Row | Limit of the specification | Kind | " + " | ".join(corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
        *verdict_lines,
        "",
        "| Bench | Crossing | Figures | Wall s |",
        "|---|---|---|---|",
        *sorted(figure_lines),
        "",
    ])
    out = ROOT / FOLDER / "table.md"
    out.write_text(text + "\n")
    print(text)
    print(f"crossings: tables in {FOLDER}/table.md")
    for miss in misses:
        print(f"crossings: miss {miss}", file=sys.stderr)
    if failed or misses:
        print(f"crossings: {failed} runs failed, {len(misses)} binding rows missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
