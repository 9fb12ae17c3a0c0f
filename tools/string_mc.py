"""String Monte Carlo in ngspice"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model.allocation import CHOSEN
from model.variance import endpoint_fit, worst
from tools import spice

ROOT = spice.ROOT
BUILD = ROOT / "build" / "ladder"
NETLIST = ROOT / "circuits" / "ladder.spice"
REPORT = ROOT / "runs" / "string_mc.md"
PLOT = ROOT / "doc" / "plots" / "string_mc.png"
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


def taps_from(log, where="the log"):
    """Tap voltages 0..256 and the string current printed by string_deck."""
    found = figures(log, "offset") | figures(log, "current")
    missing = [tap for tap in range(1, CODES) if f"offset{tap}" not in found]
    if missing or "current" not in found:
        raise spice.SimulationError(f"{where}: {len(missing)} taps or the current missing")
    offsets = np.array([0.0] + [found[f"offset{tap}"] for tap in range(1, CODES)] + [0.0])
    return np.arange(CODES + 1) * VREF / CODES + offsets, -found["current"]


def run_string(mismatch, seed, folder):
    """Tap voltages 0..256 and the string current of one run."""
    return taps_from(spice.run(string_deck(mismatch, seed), folder), folder)


def inl_of(taps):
    """Endpoint INL in LSB over codes 32 to 255, for taps 0..256."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (CODES + 1,) or not np.isfinite(taps).all():
        raise ValueError(f"need {CODES + 1} finite tap voltages, got shape {taps.shape}")
    raw = taps / (VREF / CODES) - np.arange(CODES + 1)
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


def compare(inl, currents):
    """Sample statistics of the ngspice INL against the model."""
    samples = inl.shape[0]
    codes = np.arange(FIT[0] + 1, FIT[1])
    predicted = CHOSEN.inl_sigma(FIT)
    sampled = inl.std(axis=0, ddof=1)
    standard_error = 1.0 / math.sqrt(2.0 * (samples - 1))
    model_code, model_worst = worst(predicted[codes], codes)
    sample_code, sample_worst = worst(sampled[codes], codes)
    pooled = math.sqrt(np.mean(sampled[codes] ** 2) / np.mean(predicted[codes] ** 2))
    ratio = sampled[codes] / predicted[codes]
    bias = np.abs(inl.mean(axis=0)[codes]) / (predicted[codes] / math.sqrt(samples))
    peak = np.abs(inl[:, FIT[0]:FIT[1] + 1]).max(axis=1)
    numpy_peak = np.abs(CHOSEN.monte_carlo(10_000, seed=1, fit=FIT, mean=1.0)[:, FIT[0]:FIT[1] + 1]).max(axis=1)
    shift = sum(unit_share * unit.kit_mean_shift() for unit_share, unit in (
        (1.0 - CHOSEN.z, CHOSEN.fine), (CHOSEN.z, CHOSEN.coarse)))
    figures = {
        "samples": samples, "standard_error": standard_error, "tolerance": 3.0 * standard_error,
        "model_worst": model_worst, "model_code": model_code,
        "sample_at_model_code": sampled[model_code], "sample_worst": sample_worst, "sample_code": sample_code,
        "pooled_ratio": pooled, "ratio_low": ratio.min(), "ratio_high": ratio.max(),
        "codes_inside": float(np.mean(np.abs(ratio - 1.0) <= 3.0 * standard_error)),
        "largest_bias": bias.max(),
        "peak_median": float(np.median(peak)), "peak_high": float(np.percentile(peak, 90)), "peak_max": peak.max(),
        "numpy_peak_median": float(np.median(numpy_peak)), "numpy_peak_high": float(np.percentile(numpy_peak, 90)),
        "current_mean": currents.mean(), "current_sigma": currents.std(ddof=1),
        "current_nominal": CHOSEN.current(VREF), "current_shifted": CHOSEN.current(VREF) / (1.0 + shift),
    }
    figures["agree"] = (abs(figures["sample_at_model_code"] / model_worst - 1.0) <= figures["tolerance"]
                        and abs(pooled - 1.0) <= figures["tolerance"])
    return figures


def plot(inl):
    """Sample sigma against the model's sigma over the codes."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    codes = np.arange(FIT[0], FIT[1] + 1)
    figure, axes = pyplot.subplots(figsize=(6.0, 3.0), dpi=100)
    axes.plot(codes, CHOSEN.inl_sigma(FIT)[codes], label="model")
    axes.plot(codes, inl.std(axis=0, ddof=1)[codes], ".", markersize=3, label=f"ngspice, {inl.shape[0]} samples")
    axes.set_xlabel("code")
    axes.set_ylabel("INL sigma (LSB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    pyplot.close(figure)
    print(f"wrote {PLOT}", flush=True)


def write_report(command, date, op, units, figures):
    f = figures
    verdict = "agree" if f["agree"] else "do not agree"
    lines = [
        "# String Monte Carlo",
        "",
        f"The chosen allocation ({CHOSEN.coarse_units} coarse units of {CHOSEN.coarse.width:g} x "
        f"{CHOSEN.coarse.length:.2f} um a coarse resistor, fine units of {CHOSEN.fine.width:g} x "
        f"{CHOSEN.fine.length:.2f} um, x = {CHOSEN.x:.3f}, z = {CHOSEN.z:.3f}) was run as circuits/ladder.spice "
        f"alone in ngspice at tt with the kit's mismatch models, {f['samples']} samples with seeds 1 to "
        f"{f['samples']}, one run a sample. INL is the endpoint fit over codes {FIT[0]} to {FIT[1]}, in LSB "
        f"of 1.2 V/256. All figures are schematic figures unless marked as model figures.",
        "",
        f"Command: `{command}`",
        "",
        f"Date: {date}",
        "",
        "## INL sigma against the model",
        "",
        "| Figure | Model | ngspice |",
        "|---|---|---|",
        f"| INL sigma at the model's worst code ({f['model_code']}) | {f['model_worst']:.4f} LSB | "
        f"{f['sample_at_model_code']:.4f} LSB |",
        f"| largest sample sigma over codes 33 to 254 | | {f['sample_worst']:.4f} LSB at code {f['sample_code']} |",
        f"| pooled sigma ratio, ngspice over model, codes 33 to 254 | 1 | {f['pooled_ratio']:.3f} |",
        f"| per-code sigma ratio, lowest and highest | | {f['ratio_low']:.3f} and {f['ratio_high']:.3f} |",
        f"| codes whose ratio lies within the tolerance | | {f['codes_inside'] * 100:.0f} % |",
        f"| largest mean INL, in standard errors of the mean | | {f['largest_bias']:.2f} |",
        f"| worst INL a sample, median and 90th percentile | {f['numpy_peak_median']:.4f} and "
        f"{f['numpy_peak_high']:.4f} LSB (numpy, 10,000 trials) | {f['peak_median']:.4f} and "
        f"{f['peak_high']:.4f} LSB |",
        f"| worst INL of all samples | | {f['peak_max']:.4f} LSB |",
        "",
        f"The sample sigma of {f['samples']} samples has a relative standard error of "
        f"1/sqrt(2 (n - 1)) = {f['standard_error'] * 100:.1f} %. The tolerance is three standard errors, "
        f"{f['tolerance'] * 100:.0f} %, applied to the sigma at the model's worst code and to the pooled ratio. "
        f"The per-code ratios are not independent, because neighbouring codes share most of their resistors, "
        f"so they are listed and not judged. The ngspice Monte Carlo and the model {verdict} within this "
        f"tolerance.",
        "",
        "![INL sigma against code](../doc/plots/string_mc.png)",
        "",
        "## String current",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| nominal .op, ngspice | {op['current'] * 1e6:.4f} uA |",
        f"| nominal, model | {op['model_current'] * 1e6:.4f} uA |",
        f"| mismatch samples, mean and sigma | {f['current_mean'] * 1e6:.4f} and {f['current_sigma'] * 1e6:.4f} uA |",
        f"| model with the kit's one-sigma mean shift | {f['current_shifted'] * 1e6:.4f} uA |",
        "",
        f"The nominal .op puts every tap within {op['largest_error']:.1e} LSB of n x 1.2/256 "
        f"(largest at T{op['worst_tap']}).",
        "",
        "## Single rppd draws",
        "",
        f"One deck holds {units[0]['count']} instances of each size, each fed with 1 uA, at tt with the "
        f"mismatch models and seed 1. The sheet-only figure is 1.5 %·um over the square root of the area "
        f"(drawn width plus 6 nm, as the kit takes it), scaled by the body's share of the resistance.",
        "",
        "| Size | Nominal (ngspice) | Nominal (model) | Mean shift | Expected shift (model) | Sigma | Sigma (model) "
        "| Sigma, sheet term only |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in units:
        unit = row["unit"]
        sheet = 0.015 / math.sqrt(unit.length * (unit.width + 0.006)) * unit.body / unit.resistance
        lines.append(
            f"| {unit.width:g} x {unit.length:.2f} um | {row['kit']:.2f} ohm | {row['model']:.2f} ohm | "
            f"{row['mean_shift'] * 100:+.3f} % | {unit.kit_mean_shift() * 100:+.3f} % | {row['sigma'] * 100:.3f} % | "
            f"{row['model_sigma'] * 100:.3f} % | {sheet * 100:.3f} % |")
    lines += [
        "",
        f"With {units[0]['count']} draws the sample sigma carries a standard error of about "
        f"{100 / math.sqrt(2 * (units[0]['count'] - 1)):.1f} % of itself and the sample mean one of about "
        f"{100 / math.sqrt(units[0]['count']):.1f} % of a sigma. The kit draws each mismatch multiplier as "
        "gauss(1, 1, 1), a normal variable of mean 1, so every unit sits one sigma of each term above its "
        "nominal value on average. The width edge term lowers the resistance and the sheet and length terms "
        "raise it, so the narrow coarse unit shifts far less than the fine unit. The shift is the same for every "
        "unit of one size and leaves the expected INL at zero, but it moves the string current.",
        "",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))
    print(f"wrote {REPORT}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="ngspice Monte Carlo of the ladder against the variance model")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--unit-count", type=int, default=1000)
    parser.add_argument("--op-only", action="store_true", help="run the nominal .op check alone")
    options = parser.parse_args()
    if options.samples < 100:
        parser.error("at least 100 samples are needed")
    command = "python3 -m tools.string_mc " + " ".join(sys.argv[1:])
    date = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True).stdout.strip()

    # check netlist and nominal op
    if not NETLIST.exists():
        raise SystemExit(f"{NETLIST} is missing: run make netlists")
    op = check_op()
    if options.op_only:
        return

    # check single units
    units = check_units(options.unit_count)

    # run the string samples
    print(f"running {options.samples} samples, {options.jobs} at once", flush=True)
    inl, currents = monte_carlo(options.samples, options.jobs)
    figures_found = compare(inl, currents)
    print(f"model {figures_found['model_worst']:.4f} LSB at code {figures_found['model_code']}, ngspice "
          f"{figures_found['sample_at_model_code']:.4f} LSB there, pooled ratio {figures_found['pooled_ratio']:.3f}, "
          f"tolerance {figures_found['tolerance'] * 100:.0f} %: {'agree' if figures_found['agree'] else 'DISAGREE'}",
          flush=True)
    plot(inl)
    write_report(command, date, op, units, figures_found)
    if not figures_found["agree"]:
        raise SystemExit("the string Monte Carlo does not agree with the model")


if __name__ == "__main__":
    main()
