"""Endpoint INL and DNL of the string's taps"""

import pathlib
import sys

import numpy as np

from measure import waveform
from measure.linearity import figures
from measure.waveform import MeasureError

FILE = "taps.txt"
TAPS = 255


def read(path):
    """Voltages of taps 1 to 255 and of VREFH from the deck's wrdata file of one operating point."""
    data = waveform.load_table(path)
    if data.shape != (1, 2 * (TAPS + 1)):
        raise MeasureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected one row of {2 * (TAPS + 1)}")
    values = data[0, 1::2]
    return values[:TAPS], float(values[TAPS])


def measure(taps, top):
    """INL and DNL of taps 32 to 255, each tap read as the output of its code."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,):
        raise MeasureError(f"{taps.size} taps, expected {TAPS}")
    if not 0 < taps.max() < top:
        raise MeasureError(f"taps lie outside 0 to VREFH ({taps.min():.6g} to {taps.max():.6g} V, VREFH {top:.6g} V)")
    codes = np.arange(1, TAPS + 1)
    return figures(codes, taps)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = pathlib.Path(argv[0]) if argv else waveform.run_folder() / FILE
    taps, top = read(path)
    result = measure(taps, top)
    print(f"taps: {TAPS} taps read, VREFH {top:.6f} V, fitted LSB {result['lsb_mv']:.4f} mV, "
          f"worst INL at tap {result['inl_code']}, worst DNL at tap {result['dnl_code']}")
    print(f"inl_lsb = {result['inl_lsb']:.5f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"taps: error: {error}", file=sys.stderr)
        sys.exit(1)
