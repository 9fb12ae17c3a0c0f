"""Endpoint INL, DNL and smallest step of the DAC transfer curve"""

import pathlib
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure import waveform
from measure.waveform import MeasureError

TREE_FILE = "linearity_tree.txt"
BUFFER_FILE = "linearity_buffer.txt"
FIRST, LAST = 32, 255
LSB = 1.2 / 256
# benches/generate_linearity.py takes these: it records each code at an integer plus CODE_OFFSET and changes
# code at an integer plus DIP_OFFSET, with the reference at 0 V, so that floor() in its bit sources is never on an edge
CODE_OFFSET = 0.25
DIP_OFFSET = 0.75
SANITY_CODES = (32, 64, 127, 128, 200, 255)
# A spline through every other point of the buffer sweep must predict the points left out within this,
# which bounds the error of the spline through all points far below it.
INTERPOLATION_LIMIT_LSB = 1e-3


def read_tree(path):
    """Recorded codes and their tree output from the code sweep's wrdata file, without the points between codes."""
    _, (raw, tree) = waveform.read(path, 2)
    recorded = np.abs(raw - CODE_OFFSET - np.rint(raw - CODE_OFFSET)) < 0.01
    between = np.abs(raw - DIP_OFFSET - np.rint(raw - DIP_OFFSET)) < 0.01
    if not np.all(recorded | between):
        raise MeasureError(f"{path}: code column is not integer + {CODE_OFFSET} or integer + {DIP_OFFSET}")
    return np.rint(raw[recorded] - CODE_OFFSET).astype(int), tree[recorded]


def read_buffer(path):
    """Buffer input and output from the input sweep's wrdata file."""
    _, (vin, vout) = waveform.read(path, 2)
    return vin, vout


def buffer_curve(vin, vout):
    """The buffer's DC transfer curve as a cubic spline through the swept points, checked for its grid."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1:
        raise MeasureError("buffer input and output differ in length")
    if vin.size < 9:
        raise MeasureError(f"the buffer sweep has {vin.size} points, too few to check its interpolation")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the buffer input does not rise through its sweep")

    # predict the odd points from the even ones
    coarse = CubicSpline(vin[::2], vout[::2])
    inner = slice(1, vin.size - 1, 2)
    error = float(np.abs(coarse(vin[inner]) - vout[inner]).max()) / LSB
    if error > INTERPOLATION_LIMIT_LSB:
        raise MeasureError(f"the buffer sweep is too coarse: a spline through every other point misses the rest "
                           f"by {error:.2g} LSB (limit {INTERPOLATION_LIMIT_LSB} LSB)")
    return CubicSpline(vin, vout), error


def compose(codes, tree, vin, vout):
    """VOUT at each code: the buffer's own transfer curve read at that code's tree output.

    The buffer's input is a MOS gate, so at DC the tree output is the same with the buffer on it or not.
    """
    codes = np.asarray(codes, dtype=int)
    tree = np.asarray(tree, dtype=float)
    if codes.shape != tree.shape:
        raise MeasureError("codes and tree output differ in length")
    curve, error = buffer_curve(vin, vout)
    low, high = curve.x[0], curve.x[-1]
    outside = (tree < low) | (tree > high)
    if np.any(outside):
        code = codes[np.argmax(outside)]
        raise MeasureError(f"tree output at code {code} ({tree[np.argmax(outside)]:.6g} V) lies outside "
                           f"the buffer sweep ({low:.6g} V to {high:.6g} V)")
    return codes, curve(tree), error


def transfer(codes, vout):
    """VOUT at codes FIRST..LAST in order, each code exactly once."""
    codes = np.asarray(codes, dtype=int)
    vout = np.asarray(vout, dtype=float)
    if codes.shape != vout.shape:
        raise MeasureError("codes and vout differ in length")
    unique, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        raise MeasureError(f"codes {unique[counts > 1].tolist()[:5]} appear more than once")
    wanted = np.arange(FIRST, LAST + 1)
    missing = np.setdiff1d(wanted, codes)
    if missing.size:
        raise MeasureError(f"{missing.size} codes of {FIRST} to {LAST} are missing (first {missing[0]})")
    curve = dict(zip(codes, vout))
    return np.array([curve[code] for code in wanted])


def endpoint(curve, first=FIRST):
    """LSB, INL and code steps in LSB of consecutive codes from first, with the line through both end codes."""
    curve = np.asarray(curve, dtype=float)
    last = first + curve.size - 1
    lsb = (curve[-1] - curve[0]) / (last - first)
    if not lsb > 0:
        raise MeasureError(f"VOUT does not rise from code {first} to {last} ({curve[0]:.6g} V to {curve[-1]:.6g} V)")
    inl = (curve - curve[0]) / lsb - np.arange(curve.size)
    return lsb, inl, np.diff(curve) / lsb


def figures(codes, vout):
    curve = transfer(codes, vout)
    lsb, inl, steps = endpoint(curve)
    dnl = steps - 1
    return {
        "inl_lsb": float(np.abs(inl).max()),
        "dnl_lsb": float(np.abs(dnl).max()),
        "min_step_lsb": float(steps.min()),
        "inl_code": FIRST + int(np.argmax(np.abs(inl))),
        "dnl_code": FIRST + 1 + int(np.argmax(np.abs(dnl))),
        "lsb_mv": lsb * 1e3,
        "vout_mv": {code: float(curve[code - FIRST]) * 1e3 for code in SANITY_CODES},
    }


def measure(folder):
    """Figures of one run folder, with the composed curve and the buffer curve's grid check."""
    folder = pathlib.Path(folder)
    codes, tree = read_tree(folder / TREE_FILE)
    vin, vout = read_buffer(folder / BUFFER_FILE)
    codes, curve, error = compose(codes, tree, vin, vout)
    result = figures(codes, curve)
    result["interpolation_lsb"] = error
    result["buffer_range_v"] = (float(vin[0]), float(vin[-1]))
    result["tree_range_v"] = (float(tree.min()), float(tree.max()))
    result["offset_mv"] = float(1e3 * (vout - vin).min()), float(1e3 * (vout - vin).max())
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0]) if argv else waveform.run_folder()
    result = measure(folder)
    low, high = result["tree_range_v"]
    print(f"linearity: tree output {low:.6f} V to {high:.6f} V, buffer swept {result['buffer_range_v'][0]:.6f} V "
          f"to {result['buffer_range_v'][1]:.6f} V, VOUT minus input {result['offset_mv'][0]:+.4f} to "
          f"{result['offset_mv'][1]:+.4f} mV")
    print(f"linearity: spline through every other buffer point misses the rest by {result['interpolation_lsb']:.2g} LSB")
    print(f"linearity: fitted LSB {result['lsb_mv']:.4f} mV, "
          f"worst INL at code {result['inl_code']}, worst DNL at code {result['dnl_code']}")
    print(f"inl_lsb = {result['inl_lsb']:.5f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.5f}")
    print(f"min_step_lsb = {result['min_step_lsb']:.5f}")
    for code, value in result["vout_mv"].items():
        print(f"vout_code{code}_mv = {value:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        sys.exit(1)
