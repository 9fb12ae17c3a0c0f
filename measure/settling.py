"""Settling time of code steps"""

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, read, run_folder

TOLERANCE_V = 2.3e-3


def settle_time(time, volts, edge, end, tolerance=TOLERANCE_V):
    """Time from the edge until the output stays within tolerance of its level at the window's end."""
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"the window {edge:g} to {end:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time >= edge) & (time <= end)
    window_time, window_volts = time[inside], volts[inside]
    final = window_volts[-1]
    outside = np.nonzero(np.abs(window_volts - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # a level still moving near the window's end is no final value
    if window_time[last] > end - 0.1 * (end - edge):
        raise MeasureError(f"the output had not settled by {end:g} s")
    # interpolate the crossing of the tolerance band
    before, after = window_volts[last] - final, window_volts[last + 1] - final
    bound = np.copysign(tolerance, before)
    share = (before - bound) / (before - after) if before != after else 0.0
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return crossing - edge


def step_size(time, volts, edge, end):
    """Output level at the window's end less the level just before the edge."""
    before = np.interp(edge, time, volts)
    return volts[(time <= end)][-1] - before


def measure(path, edges, ends, steps):
    time, (volts,) = read(path, 1)
    results = []
    for edge, end, expected in zip(edges, ends, steps, strict=True):
        moved = step_size(time, volts, edge, end)
        # a dead output settles at once, so check that the step happened
        if abs(moved - expected) > 0.1 * abs(expected):
            raise MeasureError(f"the step at {edge:g} s moved the output {moved * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV")
        results.append((settle_time(time, volts, edge, end), moved))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="settling.txt")
    parser.add_argument("--edges", type=float, nargs="+", required=True, help="step times (s)")
    parser.add_argument("--ends", type=float, nargs="+", required=True, help="window ends (s)")
    parser.add_argument("--steps", type=float, nargs="+", required=True, help="expected output steps (V)")
    args = parser.parse_args(argv)
    try:
        results = measure(run_folder() / args.file, args.edges, args.ends, args.steps)
    except MeasureError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for number, (seconds, moved) in enumerate(results):
        print(f"settle_step{number}_us = {seconds * 1e6:.6g}")
        print(f"step{number}_mv = {moved * 1e3:.6g}")
    print(f"settle_us = {max(seconds for seconds, _ in results) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
