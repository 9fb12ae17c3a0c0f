"""String Monte Carlo in ngspice"""

import argparse
import datetime
import math
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model.allocation import CHOSEN
from model.variance import Unit, endpoint_fit, worst
from tools import spice

ROOT = spice.ROOT
BUILD = ROOT / "build" / "ladder"
NETLIST = ROOT / "circuits" / "ladder.spice"
REPORT = ROOT / "runs" / "string_mc.md"
VREF = 1.2
CODES = 256
FIT = (32, 255)
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log, prefix):
    """Pick `prefixN = value` lines out of an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).startswith(prefix):
            found[match.group(1)] = float(match.group(2))
    return found


# single rppd units
def unit_deck(units, count, seed, mismatch):
    lines = ["* rppd mismatch draws", spice.header("tt", mismatch=mismatch, seed=seed)]
    for k, unit in enumerate(units):
        for i in range(count):
            lines.append(f"xr{k}_{i} n{k}_{i} 0 0 rppd w={unit.width}u l={unit.length}u")
            lines.append(f"i{k}_{i} 0 n{k}_{i} 1u")
    lines += [".control", "optran 1 1 1 0 1u 0", "* no transient fallback for a failed operating point", "op"]
    for k in range(len(units)):
        for i in range(count):
            lines.append(f"echo r{k}_{i} = $&v(n{k}_{i})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_units(count=1000, seed=1):
    """Mean and sigma of kit draws for two sizes against the model's unit."""
    units = [CHOSEN.fine, CHOSEN.coarse]
    nominal_log = spice.run(unit_deck(units, 1, seed, False), BUILD / "unit_nominal")
    nominal = figures(nominal_log, "r")
    log = spice.run(unit_deck(units, count, seed, True), BUILD / "unit_mismatch")
    drawn = figures(log, "r")
    rows = []
    for k, unit in enumerate(units):
        values = np.array([drawn.get(f"r{k}_{i}", math.nan) for i in range(count)]) / 1e-6
        if np.isnan(values).any() or f"r{k}_0" not in nominal:
            raise spice.SimulationError(f"unit run printed {np.isnan(values).sum()} of {count} values for size {k}")
        kit = nominal[f"r{k}_0"] / 1e-6
        sigma = unit.sigma()
        rows.append({"unit": unit, "kit": kit, "model": unit.resistance, "mean_shift": values.mean() / kit - 1.0,
                     "sigma": values.std(ddof=1) / kit, "model_sigma": sigma, "count": count})
        print(f"unit {unit.width} x {unit.length} um: nominal {kit:.2f} ohm (model {unit.resistance:.2f}), "
              f"mean shift {rows[-1]['mean_shift'] * 100:+.3f} %, sigma {rows[-1]['sigma'] * 100:.3f} % "
              f"(model {sigma * 100:.3f} %)", flush=True)
    return rows


# string decks
def string_deck(mismatch, seed):
    lines = [
        "* ladder alone, taps and string current",
        spice.header("tt", mismatch=mismatch, seed=seed).rstrip(),
        f".include {NETLIST}",
        f"vrefh VREFH 0 {VREF}",
        "xladder VREFH 0 " + " ".join(f"T{tap}" for tap in range(1, CODES)) + " 0 ladder",
        ".control",
        "* no transient fallback for a failed operating point",
        "optran 1 1 1 0 1u 0",
        "op",
        "echo current = $&i(vrefh)",
    ]
    # Print each tap as its offset from ideal, because echo keeps six digits only.
    for tap in range(1, CODES):
        lines += [f"let offset = v(T{tap}) - {tap * VREF / CODES!r}", f"echo offset{tap} = $&offset"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_string(mismatch, seed, folder):
    """Tap voltages 0..256 and the string current of one run."""
    log = spice.run(string_deck(mismatch, seed), folder)
    found = figures(log, "offset") | figures(log, "current")
    missing = [tap for tap in range(1, CODES) if f"offset{tap}" not in found]
    if missing or "current" not in found:
        raise spice.SimulationError(f"{folder}: {len(missing)} taps or the current missing from the log")
    offsets = np.array([0.0] + [found[f"offset{tap}"] for tap in range(1, CODES)] + [0.0])
    taps = np.arange(CODES + 1) * VREF / CODES + offsets
    return taps, -found["current"]


def inl_of(taps):
    """Endpoint INL in LSB over codes 32 to 255, for taps 0..256."""
    raw = np.asarray(taps) / (VREF / CODES) - np.arange(CODES + 1)
    return endpoint_fit(raw[:, None], *FIT)[:, 0]


def check_op():
    """Nominal taps and current at tt against n x VREF/256 and the model."""
    taps, current = run_string(False, 1, BUILD / "op")
    error = np.abs(taps[1:CODES] - np.arange(1, CODES) * VREF / CODES) / (VREF / CODES)
    code, largest = worst(error, np.arange(1, CODES))
    expected = CHOSEN.current(VREF)
    print(f"op at tt: largest tap error {largest:.2e} LSB at T{code}, current {current * 1e6:.4f} uA "
          f"(model {expected * 1e6:.4f} uA)", flush=True)
    if largest > 1e-3 or abs(current / expected - 1.0) > 2e-3:
        raise SystemExit("ladder .op check failed: taps off n x 1.2/256 by more than 0.001 LSB "
                         "or current off the model by more than 0.2 %")
    return {"largest_error": largest, "worst_tap": code, "current": current, "model_current": expected}


def monte_carlo(samples, jobs=2):
    """One ngspice run a sample with seeds 1..samples, at most `jobs` at once."""
    def one(seed):
        taps, current = run_string(True, seed, BUILD / "mc" / f"seed{seed}")
        if seed % 10 == 0:
            print(f"sample {seed} of {samples} done", flush=True)
        return taps, current

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, range(1, samples + 1)))
    taps = np.array([taps for taps, _ in results])
    currents = np.array([current for _, current in results])
    return np.array([inl_of(row) for row in taps]), currents
