"""Simulates every bench of the configuration at one corner with `signoff sim` and prints one results table"""

import argparse
import datetime
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def benches(config):
    data = tomllib.loads((ROOT / config).read_text())
    names = [bench["name"] for bench in data.get("bench", [])]
    if not names:
        raise SystemExit(f"results: {config} defines no benches")
    return names


def table_rows(config, bench):
    """The rows of the table that `signoff sim` left for this bench."""
    name = pathlib.Path(config).stem
    table = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "table.md"
    if not table.is_file():
        raise SystemExit(f"results: signoff sim left no table for {bench} ({table})")
    lines = table.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise SystemExit(f"results: the table of {bench} does not start with the expected header")
    rows = [line for line in lines[2:] if line.startswith("|")]
    if not rows:
        raise SystemExit(f"results: the table of {bench} holds no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/leyladder.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    rows = []
    for bench in benches(args.config):
        print(f"results: signoff sim {args.config} {bench} --corner {args.corner}", flush=True)
        run = subprocess.run([args.signoff, "sim", args.config, bench, "--corner", args.corner], cwd=ROOT)
        if run.returncode != 0:
            print(f"results: signoff sim failed on {bench} (exit {run.returncode})", file=sys.stderr)
            return 1
        rows += [f"| {bench} {row}" for row in table_rows(args.config, bench)]

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = ROOT / "build" / "sim" / "table.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join([
        f"Figures at {args.corner}, made by `signoff sim {args.config}` on each bench ({when}); not a sign-off.",
        "Cells that the configuration gives a layout are simulated as extracted, the others as schematics.",
        "",
        "| Bench " + HEADER,
        "|---" + "|---" * 8 + "|",
        *rows,
        "",
    ])
    out.write_text(text)
    print(text)
    print(f"results: table in {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
