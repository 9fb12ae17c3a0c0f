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


def start_order(config):
    """Bench names to start, those that the configuration gives more minutes first."""
    data = tomllib.loads((ROOT / config).read_text())
    entries = data.get("bench", [])
    ordered = sorted(enumerate(entries), key=lambda item: (-item[1].get("minutes", 0), item[0]))
    return [bench["name"] for _, bench in ordered]


def own_runners(config):
    """Benches that run a command of their own, which starts its own simulations side by side (JOBS of them)."""
    data = tomllib.loads((ROOT / config).read_text())
    return {bench["name"] for bench in data.get("bench", []) if "command" in bench}


def may_start(bench, running, own, workers):
    """Whether a bench may start beside those running: a bench with its own runner has at most one beside it."""
    if len(running) >= workers:
        return False
    if running and (bench in own or own & set(running)):
        return len(running) < 2
    return True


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


def cores_each(jobs, count):
    """Cores for each `signoff sim`, with up to jobs of them running at once."""
    if jobs < 1:
        raise SystemExit(f"results: --jobs must be at least 1, not {jobs}")
    return max(1, jobs // min(jobs, count))


def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds:02d} s" if minutes else f"{seconds} s"


class Runner:
    """Runs one `signoff sim` a bench and prints each start and end as it happens."""

    def __init__(self, args, order, cores):
        self.args = args
        self.order = order
        self.cores = cores
        self.started = time.monotonic()
        self.lock = threading.Lock()
        # a bench that splits its own work reads the cores from JOBS
        self.environment = dict(os.environ, JOBS=str(args.jobs))

    def say(self, text, error=False):
        with self.lock:
            print(f"results: [{duration(time.monotonic() - self.started)}] {text}",
                  file=sys.stderr if error else sys.stdout, flush=True)

    def __call__(self, bench):
        folder = out_folder(self.args.config, bench)
        command = [self.args.signoff, "sim", self.args.config, bench, "--corner", self.args.corner,
                   "-j", str(self.cores), "--out", str(folder.relative_to(ROOT))]
        log = ROOT / "build" / "sim" / f"{bench}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        number = self.order.index(bench) + 1
        self.say(f"start {bench} ({number} of {len(self.order)}): {' '.join(command)}, log in {log.relative_to(ROOT)}")
        start = time.monotonic()
        with log.open("w") as output:
            code = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=self.environment).returncode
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

    names = benches(args.config)
    order = start_order(args.config)
    cores = cores_each(args.jobs, len(names))
    workers = min(args.jobs, len(names))
    runner = Runner(args, order, cores)
    runner.say(f"{len(names)} benches at {args.corner}, {workers} at a time with -j {cores} each: {' '.join(order)}")

    # run side by side, longest first
    # The model bench splits its own work into JOBS simulations and times each one out by the clock, so while it
    # runs only one other bench runs beside it, or an oversubscribed machine starves its runs.
    own = own_runners(args.config)
    pending, running, finished = list(order), {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        while pending or running:
            while pending and may_start(pending[0], running.values(), own, workers):
                bench = pending.pop(0)
                running[pool.submit(runner, bench)] = bench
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
