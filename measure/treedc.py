"""Error of the tree output against the selected tap"""

import argparse
import sys

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

FILE = "treedc.txt"
FIRST, LAST = 32, 255
LSB_V = 1.2 / 256


def read(path):
    """Codes, tree output and taps FIRST to LAST, a row a code, from the deck's wrdata file."""
    data = waveform.load_table(path)
    columns = 2 * (2 + LAST - FIRST + 1)
    if data.shape != (LAST - FIRST + 1, columns):
        raise MeasureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected {LAST - FIRST + 1} rows of {columns}")
    codes = data[:, 1]
    if np.any(np.abs(codes - np.rint(codes)) > 1e-6) or not np.array_equal(np.rint(codes), np.arange(FIRST, LAST + 1)):
        raise MeasureError(f"{path} does not hold the codes {FIRST} to {LAST} one by one")
    return np.rint(codes).astype(int), data[:, 3], data[:, 5::2]


def measure(codes, out, taps, lsb=LSB_V):
    """Worst |V(tree output) - V(selected tap)| in LSB, and its code; taps holds one column a code."""
    codes, out, taps = np.asarray(codes), np.asarray(out, dtype=float), np.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape != (codes.size, LAST - FIRST + 1) or out.shape != codes.shape:
        raise MeasureError("the tree output and the taps do not cover the same codes")
    if np.any((codes < FIRST) | (codes > LAST)):
        raise MeasureError(f"codes outside {FIRST} to {LAST}")
    selected = taps[np.arange(codes.size), codes - FIRST]
    error = np.abs(out - selected) / lsb
    worst = int(np.argmax(error))
    return float(error[worst]), int(codes[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{FILE})")
    args = parser.parse_args(argv)
    path = args.file or waveform.run_folder() / FILE
    codes, out, taps = read(path)
    error, code = measure(codes, out, taps)
    print(f"treedc: {codes.size} codes read, worst error at code {code}")
    print(f"error_lsb = {error:.6f}")
    print(f"worst_code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"treedc: error: {error}", file=sys.stderr)
        sys.exit(1)
