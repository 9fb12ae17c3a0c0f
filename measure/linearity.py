"""Endpoint INL, DNL and smallest step of the DAC transfer curve"""

import pathlib
import sys

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

FILE = "linearity.txt"
FIRST, LAST = 32, 255
# benches/generate_linearity.py sweeps each code at an integer plus this offset, so that floor() in its bit sources is never on an edge
CODE_OFFSET = 0.25
SANITY_CODES = (32, 128, 255)


def read(path):
    """Codes, buffer output, tree output and buffer input from the deck's wrdata file."""
    _, (raw, vout, tree, vin) = waveform.read(path, 4)
    codes = np.rint(raw - CODE_OFFSET)
    if np.abs(raw - CODE_OFFSET - codes).max() > 0.01:
        raise MeasureError(f"{path}: code column is not integer + {CODE_OFFSET}")
    return codes.astype(int), vout, tree, vin


def compose(codes, vout, tree, vin):
    """VOUT that the buffer gives when its input is the tree output.

    The bench drives the buffer with vin and records the tree output beside it. To first order,
    VOUT(tree) = VOUT(vin) + g (tree - vin), with g = dVOUT/dvin taken from neighbouring codes.
    """
    codes = np.asarray(codes, dtype=int)
    arrays = [np.asarray(a, dtype=float) for a in (vout, tree, vin)]
    if any(a.shape != codes.shape for a in arrays):
        raise MeasureError("codes, vout, tree output and buffer input differ in length")
    order = np.argsort(codes)
    codes = codes[order]
    vout, tree, vin = (a[order] for a in arrays)
    if codes.size < 3 or np.any(np.diff(codes) != 1):
        raise MeasureError("the buffer's gain needs consecutive codes, each once")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the buffer input does not rise with the code")
    gain = np.gradient(vout, vin)
    return codes, vout + gain * (tree - vin), gain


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
    order = np.argsort(codes)
    curve = dict(zip(codes[order], vout[order]))
    return np.array([curve[code] for code in wanted])


def figures(codes, vout):
    curve = transfer(codes, vout)
    lsb = (curve[-1] - curve[0]) / (LAST - FIRST)
    if not lsb > 0:
        raise MeasureError(f"VOUT does not rise from code {FIRST} to {LAST} ({curve[0]:.6g} V to {curve[-1]:.6g} V)")

    # fit the line through both end codes
    line = curve[0] + lsb * np.arange(LAST - FIRST + 1)
    inl = (curve - line) / lsb
    steps = np.diff(curve) / lsb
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = pathlib.Path(argv[0]) if argv else waveform.run_folder() / FILE
    codes, vout, tree, vin = read(path)
    codes, curve, gain = compose(codes, vout, tree, vin)
    result = figures(codes, curve)
    print(f"linearity: buffer gain {gain.min():.6f} to {gain.max():.6f}, "
          f"tree output minus buffer input {1e3 * (tree - vin).min():+.4f} to {1e3 * (tree - vin).max():+.4f} mV")
    print(f"linearity: {len(codes)} codes read, fitted LSB {result['lsb_mv']:.4f} mV, "
          f"worst INL at code {result['inl_code']}, worst DNL at code {result['dnl_code']}")
    print(f"inl_lsb = {result['inl_lsb']:.5f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.5f}")
    print(f"min_step_lsb = {result['min_step_lsb']:.5f}")
    for code, value in result["vout_mv"].items():
        print(f"vout_code{code}_mv = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        sys.exit(1)
