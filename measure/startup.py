"""Start-up time after a supply ramp"""

import argparse
import os
import pathlib
import sys

import numpy as np

from measure.waveform import MeasureError, read, run_folder

TOLERANCE_V = 2.3e-3
LEVEL_TOLERANCE_V = 7e-3
CODE = 192
RAMPS = {"1us": ("startup_1us.txt", 1e-6), "100us": ("startup_100us.txt", 100e-6)}


def final_level(time, volts, start):
    """VOUT's mean over the last 2 % of the run after the start."""
    tail = time >= time[-1] - 0.02 * (time[-1] - start)
    return float(np.mean(volts[tail]))


def ready_time(time, volts, ramp_end, expected):
    """Time from the ramp's end until VOUT stays within tolerance of a final level near the expected one."""
    if not time[0] <= ramp_end < time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the ramp ends at {ramp_end:g} s")
    final = final_level(time, volts, ramp_end)
    if abs(final - expected) > LEVEL_TOLERANCE_V:
        raise MeasureError(f"VOUT ends at {final * 1e3:.2f} mV, more than {LEVEL_TOLERANCE_V * 1e3:g} mV "
                           f"from the expected {expected * 1e3:.2f} mV")
    after = time >= ramp_end
    window_time, window_volts = time[after], volts[after]
    outside = np.nonzero(np.abs(window_volts - final) > TOLERANCE_V)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    # a level still moving near the run's end is no final value
    if last >= window_time.size - 1 or window_time[last] > time[-1] - 0.1 * (time[-1] - ramp_end):
        raise MeasureError(f"VOUT had not settled by the end of the run at {time[-1]:g} s")
    before, later = window_volts[last] - final, window_volts[last + 1] - final
    bound = np.copysign(TOLERANCE_V, before)
    share = (before - bound) / (before - later) if before != later else 0.0
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return crossing - ramp_end, final


def measure(folder, vref):
    expected = CODE * vref / 256
    results = {}
    for name, (file, ramp_end) in RAMPS.items():
        time, (volts,) = read(pathlib.Path(folder) / file, 1)
        results[name] = ready_time(time, volts, ramp_end, expected)
        print(f"startup: ramp {name} read", file=sys.stderr)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path)
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "1.2")))
    args = parser.parse_args(argv)
    try:
        results = measure(args.folder or run_folder(), args.vref)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        print("ready_us = nan")
        return 1
    for name, (seconds, final) in results.items():
        print(f"ready_{name}_us = {seconds * 1e6:.6g}")
        print(f"final_{name}_mv = {final * 1e3:.6g}")
    print(f"ready_us = {max(seconds for seconds, _ in results.values()) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
