"""Phase margin of the buffer loop"""

import argparse
import pathlib
import sys

import numpy as np

from measure.waveform import MeasureError, load_table, run_folder

CODES = [32, 128, 255]


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of one complex vector."""
    data = load_table(path)
    if data.shape[0] < 10 or data.shape[1] != 3:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           "expected frequency, real and imaginary parts")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path} does not rise in frequency")
    return frequency, data[:, 1] + 1j * data[:, 2]


def margin(frequency, loop):
    """Worst phase margin over every unity crossing, and the first crossing's frequency."""
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so the loop never crosses unity")
    # a loop that starts near 180 degrees is positive feedback, or the probe is reversed
    if abs(np.degrees(phase[0])) > 45:
        raise MeasureError(f"the loop gain starts at {np.degrees(phase[0]):.1f} degrees, not near 0")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")

    # interpolate each crossing in log frequency and log magnitude
    margins, unity = [], []
    for k in crossings:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        angle = np.degrees(phase[k] + share * (phase[k + 1] - phase[k]))
        # the margin is the distance to -180 degrees, or to +180 degrees for a loop whose phase leads
        margins.append(180 - abs(angle))
        unity.append(np.exp(log_f))
    return min(margins), unity[0]


def measure(folder, codes=CODES):
    results = {}
    for code in codes:
        frequency, loop = read_loop(pathlib.Path(folder) / f"loop_{code}.txt")
        results[code] = margin(frequency, loop)
        print(f"phase_margin: code {code} read", file=sys.stderr)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path)
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    args = parser.parse_args(argv)
    try:
        results = measure(args.folder or run_folder(), args.codes)
    except MeasureError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


def report(results, unit=""):
    """Each case's margin and unity-gain frequency, then the worst margin as pm_deg."""
    for case, (degrees, hertz) in results.items():
        print(f"pm{case}{unit}_deg = {degrees:.6g}")
        print(f"ugf{case}{unit}_mhz = {hertz / 1e6:.6g}")
    print(f"pm_deg = {min(degrees for degrees, _ in results.values()):.6g}")


if __name__ == "__main__":
    sys.exit(main())
