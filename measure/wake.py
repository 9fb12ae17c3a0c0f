"""Wake and power-down times from EN edges"""

import argparse
import os
import pathlib
import sys

import numpy as np

from measure.startup import final_level, ready_time
from measure.waveform import MeasureError, read, run_folder

OFF_V = 10e-3
CASES = {
    "code32": ("wake_code32.txt", 32),
    "code255": ("wake_code255.txt", 255),
    "en3v0": ("wake_en3v0.txt", 255),
}


def crossing(time, volts, level, rising):
    """First time that a trace passes the level in the given direction, interpolated."""
    above = volts > level
    found = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if found.size == 0:
        raise MeasureError(f"EN never {'rises' if rising else 'falls'} through {level:g} V")
    k = found[0]
    share = (level - volts[k]) / (volts[k + 1] - volts[k])
    return time[k] + share * (time[k + 1] - time[k])


def edges(time, enable):
    """EN's falling edge and the rising edge after it, at half its high level."""
    half = 0.5 * float(np.max(enable))
    if half <= 0:
        raise MeasureError("EN never leaves 0 V")
    fall = crossing(time, enable, half, rising=False)
    later = time > fall
    rise = crossing(time[later], enable[later], half, rising=True)
    return fall, rise


def off_time(time, volts, edge, end):
    """Time from the edge until VOUT stays below OFF_V up to the end of the window."""
    inside = (time >= edge) & (time <= end)
    window_time, window_volts = time[inside], volts[inside]
    if window_time.size < 2:
        raise MeasureError(f"no time point between {edge:g} and {end:g} s")
    above = np.nonzero(window_volts >= OFF_V)[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last == window_time.size - 1:
        raise MeasureError(f"VOUT is still at {window_volts[-1] * 1e3:.2f} mV when EN rises again")
    before, later = window_volts[last], window_volts[last + 1]
    share = (before - OFF_V) / (before - later)
    return window_time[last] + share * (window_time[last + 1] - window_time[last]) - edge


def measure_case(time, volts, enable, expected):
    """Power-down time, then wake time, final level and peak; a time that could not be taken is None."""
    fall, rise = edges(time, enable)
    try:
        off = off_time(time, volts, fall, rise)
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        off = None
    try:
        wake, final = ready_time(time, volts, rise, expected)
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        wake, final = None, None
    peak = float(np.max(volts[time >= rise]))
    # the level at the end of the run, taken as the start-up bench takes it, whether or not the DAC woke
    level = abs(final_level(time, volts, rise) - expected)
    return {"wake": wake, "final": final, "peak": peak, "fall": off, "level": level}


def measure(folder, vref):
    results = {}
    for name, (file, code) in CASES.items():
        time, (volts, enable) = read(pathlib.Path(folder) / file, 2)
        results[name] = measure_case(time, volts, enable, code * vref / 256)
        print(f"wake: {name} read", file=sys.stderr)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path)
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "1.2")))
    args = parser.parse_args(argv)
    try:
        results = measure(args.folder or run_folder(), args.vref)
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    # A time that could not be taken is not printed, so its row has no figure and fails. The script still
    # ends well and prints the levels, because signoff keeps no figure of a post step that fails, and the
    # level row is what shows a DAC that never wakes as a failing value.
    for name, found in results.items():
        if found["fall"] is not None:
            print(f"fall_{name}_us = {found['fall'] * 1e6:.6g}")
        if found["wake"] is not None:
            print(f"wake_{name}_us = {found['wake'] * 1e6:.6g}")
            print(f"final_{name}_mv = {found['final'] * 1e3:.6g}")
        print(f"level_{name}_mv = {found['level'] * 1e3:.6g}")
        print(f"peak_{name}_mv = {found['peak'] * 1e3:.6g}")
    for figure in ("fall", "wake"):
        times = [found[figure] for found in results.values()]
        if None in times:
            print(f"wake: no {figure} time in {', '.join(name for name, found in results.items() if found[figure] is None)}",
                  file=sys.stderr)
        else:
            print(f"{figure}_us = {max(times) * 1e6:.6g}")
    print(f"level_mv = {max(found['level'] for found in results.values()) * 1e3:.6g}")
    print(f"peak_mv = {max(found['peak'] for found in results.values()) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
