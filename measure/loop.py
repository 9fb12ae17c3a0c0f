"""Phase margin of the buffer alone at its input levels"""

import argparse
import pathlib
import sys

from measure.phase_margin import margin, read_loop, report
from measure.waveform import MeasureError, run_folder

LEVELS_MV = [150, 600, 1200]


def measure(folder, levels=LEVELS_MV):
    results = {}
    for level in levels:
        frequency, loop = read_loop(pathlib.Path(folder) / f"loop_{level}mv.txt")
        results[level] = margin(frequency, loop)
        print(f"loop: {level} mV in read", file=sys.stderr)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path)
    parser.add_argument("--levels", type=int, nargs="+", default=LEVELS_MV, metavar="MV")
    args = parser.parse_args(argv)
    try:
        results = measure(args.folder or run_folder(), args.levels)
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    report(results, "mv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
