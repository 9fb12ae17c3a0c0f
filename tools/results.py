"""Simulates every bench of the configuration at one corner with `signoff sim` and prints one results table"""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
LOG_TAIL = 20


class ResultsError(RuntimeError):
    pass


def benches(config):
    """Bench names in the configuration's order."""
    data = tomllib.loads((ROOT / config).read_text())
    names = [bench["name"] for bench in data.get("bench", [])]
    if not names:
        raise SystemExit(f"results: {config} defines no benches")
    return names


# start order at tt: the model bench, then the longest single runs; the linearity bench follows the start-up bench,
# because its samples spread over the cores left free (bench times in doc/notes/make-sim-2-cores.md, and for the
# wake and power-down benches in runs/powerdown.md); benches not named here follow in the configuration's order
LONGEST_FIRST = ("model", "startup", "linearity", "stability", "wake", "supply", "powerdown", "function", "settling", "buffer")
# benches that read JOBS and run that many simulations of their own
SPLITTERS = {"model"}


def start_order(config):
    """Bench names to start, the longest first."""
    names = benches(config)
    return [name for name in LONGEST_FIRST if name in names] + [name for name in names if name not in LONGEST_FIRST]


def sampled(config):
    """Benches with mismatch samples, which signoff runs side by side on the cores that it is given."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return {row["figure"].split(".", 1)[0] for row in rows if row.get("samples", 0) > 1}


def splitter_cores(jobs):
    """Cores for a splitting bench: two thirds of them, and at least two, so that on 2 cores its pieces share both."""
    return min(jobs, max(2, 2 * jobs // 3))


def cores_for(bench, free, jobs, running, splitters, wide):
    """Cores to give a bench that is next to start, or 0 while it must wait.

    A splitting bench takes two thirds of the cores, a bench with samples takes every free core, and any other bench
    one. No bench starts on a core that another holds: two simulations sharing a core took 6 % more CPU each.
    """
    if bench in splitters:
        wanted = splitter_cores(jobs)
        return wanted if free >= wanted or not running else 0
    if free < 1:
        return 0
    return free if bench in wide else 1


def out_folder(config, bench):
    """Each bench's own folder, because `signoff sim --out` empties its folder first."""
    return ROOT / "build" / "signoff" / f"{pathlib.Path(config).stem}.sim.{bench}"


def table_rows(config, bench, folder=None):
    """The rows of the table that `signoff sim` left for this bench."""
    folder = out_folder(config, bench) if folder is None else pathlib.Path(folder)
    table = folder / "spec" / "table.md"
    if not table.is_file():
        raise ResultsError(f"signoff sim left no table for {bench} ({table})")
    lines = table.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"the table of {bench} does not start with the expected header")
    rows = [line for line in lines[2:] if line.startswith("|")]
    if not rows:
        raise ResultsError(f"the table of {bench} holds no rows")
    return rows


def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds:02d} s" if minutes else f"{seconds} s"


class Runner:
    """Runs one `signoff sim` a bench and prints each start and end as it happens."""

    def __init__(self, args, order):
        self.args = args
        self.order = order
        self.started = time.monotonic()
        self.lock = threading.Lock()

    def say(self, text, error=False):
        with self.lock:
            print(f"results: [{duration(time.monotonic() - self.started)}] {text}",
                  file=sys.stderr if error else sys.stdout, flush=True)

    def __call__(self, bench, cores):
        folder = out_folder(self.args.config, bench)
        command = [self.args.signoff, "sim", self.args.config, bench, "--corner", self.args.corner,
                   "-j", str(cores), "--out", str(folder.relative_to(ROOT))]
        # a bench that splits its own work reads its cores from JOBS
        environment = dict(os.environ, JOBS=str(cores))
        log = ROOT / "build" / "sim" / f"{bench}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        number = self.order.index(bench) + 1
        self.say(f"start {bench} ({number} of {len(self.order)}) on {cores} of {self.args.jobs} cores: {' '.join(command)}, "
                 f"log in {log.relative_to(ROOT)}")
        start = time.monotonic()
        with log.open("w") as output:
            code = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
        spent = time.monotonic() - start
        if code != 0:
            tail = log.read_text().splitlines()[-LOG_TAIL:]
            self.say(f"FAILED {bench} after {duration(spent)} (exit {code}); last lines of its log:\n"
                     + "\n".join(f"  {line}" for line in tail), error=True)
            return bench, spent, None
        try:
            rows = table_rows(self.args.config, bench, folder)
        except ResultsError as error:
            self.say(f"FAILED {bench} after {duration(spent)}: {error}", error=True)
            return bench, spent, None
        self.say(f"done {bench} in {duration(spent)}")
        return bench, spent, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/leyladder.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="cores in all; up to this many benches run side by side")
    args = parser.parse_args(argv)

    if args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    names = benches(args.config)
    order = start_order(args.config)
    splitters = SPLITTERS & set(names)
    wide = sampled(args.config)
    runner = Runner(args, order)
    runner.say(f"{len(names)} benches at {args.corner} on {args.jobs} cores, longest first: {' '.join(order)}")

    # run side by side, longest first, each on the cores that are free when it starts
    pending, running, finished = list(order), {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        while pending or running:
            while pending:
                held = sum(cores for _, cores in running.values())
                cores = cores_for(pending[0], max(0, args.jobs - held), args.jobs,
                                  [bench for bench, _ in running.values()], splitters, wide)
                if not cores:
                    break
                bench = pending.pop(0)
                running[pool.submit(runner, bench, cores)] = (bench, cores)
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                bench, seconds, rows = future.result()
                finished[bench] = (seconds, rows)
                del running[future]
    failed = [bench for bench in names if finished[bench][1] is None]
    spent = ", ".join(f"{bench} {duration(finished[bench][0])}" for bench in order)
    runner.say(f"bench times: {spent}")
    if failed:
        runner.say(f"signoff sim failed on {', '.join(failed)}", error=True)
        return 1
    rows = [f"| {bench} {row}" for bench in names for row in finished[bench][1]]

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
    runner.say(f"table in {out.relative_to(ROOT)}, {len(names)} benches in {duration(time.monotonic() - runner.started)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
