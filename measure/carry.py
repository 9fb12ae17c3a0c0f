"""Glitch and settling of a one-code step and back"""

import argparse
import sys

import numpy as np

from benches.generate_carry import EDGES_US, STOP_US
from measure.settling import TOLERANCE_V, settle_time, step_size
from measure.waveform import MeasureError, read, run_folder

LSB_V = 1.2 / 256
# edges and window ends of the carry benches, the step up first
EDGES = tuple(edge * 1e-6 for edge in EDGES_US)
ENDS = EDGES[1:] + (STOP_US * 1e-6,)
NAMES = ("up", "down")
# a step further than this from one LSB is no one-code step, or a dead output
STEP_SLACK = 0.5


def peak(time, volts, edge, end):
    """Signed deviation of largest magnitude from the level at the window's end, from the edge on."""
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"the window {edge:g} to {end:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time >= edge) & (time <= end)
    deviation = volts[inside] - volts[inside][-1]
    return float(deviation[np.argmax(np.abs(deviation))])


def overshoot(time, volts, edge, end):
    """Signed excursion of largest magnitude beyond the span of the levels before the edge and at the window's end.

    The peak from the final level holds the step itself, which is one LSB at the edge, so this shows the glitch alone.
    """
    inside = (time >= edge) & (time <= end)
    window = volts[inside]
    before = np.interp(edge, time, volts)
    low, high = min(before, window[-1]), max(before, window[-1])
    above, below = float(window.max() - high), float(window.min() - low)
    return max(above, 0.0) if above >= -below else min(below, 0.0)


def glitch_area(time, volts, edge, end):
    """Net and absolute integral (V s) of the output less its level at the window's end, from the edge to the end.

    The output is taken as straight between samples, and the absolute area splits each interval where it crosses zero.
    """
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"the window {edge:g} to {end:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time > edge) & (time < end)
    points = np.concatenate([[edge], time[inside], [end]])
    deviation = np.interp(points, time, volts) - np.interp(end, time, volts)

    # split intervals at zero crossings
    start, stop = deviation[:-1], deviation[1:]
    width = np.diff(points)
    crossing = start * stop < 0
    share = np.where(crossing, np.abs(start) / np.where(crossing, np.abs(start) + np.abs(stop), 1.0), 1.0)
    net = float(np.sum(width * (start + stop) / 2))
    absolute = np.where(crossing, width * (share * np.abs(start) + (1 - share) * np.abs(stop)) / 2,
                        width * (np.abs(start) + np.abs(stop)) / 2)
    return net, float(np.sum(absolute))


def measure_edges(time, volts, edges=EDGES, ends=ENDS):
    """Peak (V), overshoot (V), settling time (s), step (V), net and absolute glitch area (V s) of each edge, up first."""
    results = []
    for edge, end, sign in zip(edges, ends, (1, -1), strict=True):
        moved = step_size(time, volts, edge, end)
        if abs(moved - sign * LSB_V) > STEP_SLACK * LSB_V:
            raise MeasureError(f"the step at {edge:g} s moved the output {moved * 1e3:+.3f} mV, "
                               f"expected {sign * LSB_V * 1e3:+.3f} mV")
        results.append((peak(time, volts, edge, end), overshoot(time, volts, edge, end),
                        settle_time(time, volts, edge, end, TOLERANCE_V), moved, *glitch_area(time, volts, edge, end)))
    return results


def measure(path, edges=EDGES, ends=ENDS):
    time, (volts,) = read(path, 1)
    return measure_edges(time, volts, edges, ends)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="carry.txt")
    args = parser.parse_args(argv)
    try:
        results = measure(run_folder() / args.file)
    except MeasureError as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    for name, (volts, beyond, seconds, moved, net, absolute) in zip(NAMES, results):
        print(f"{name}_peak_mv = {volts * 1e3:.6g}")
        print(f"{name}_overshoot_mv = {beyond * 1e3:.6g}")
        print(f"{name}_settle_us = {seconds * 1e6:.6g}")
        print(f"{name}_step_mv = {moved * 1e3:.6g}")
        print(f"{name}_area_nvs = {net * 1e9:.6g}")
        print(f"{name}_abs_area_nvs = {absolute * 1e9:.6g}")
    print(f"peak_mv = {max(abs(result[0]) for result in results) * 1e3:.6g}")
    print(f"settle_us = {max(result[2] for result in results) * 1e6:.6g}")
    # worst net area keeps its sign
    print(f"area_nvs = {max((result[4] for result in results), key=abs) * 1e9:.6g}")
    print(f"abs_area_nvs = {max(result[5] for result in results) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
