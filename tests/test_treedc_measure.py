"""Tree output against the selected tap, on known sweeps"""

import numpy as np
import pytest

from measure import treedc
from measure.waveform import MeasureError

LSB = 1.2 / 256
CODES = np.arange(treedc.FIRST, treedc.LAST + 1)


def taps():
    """Each row holds taps 32 to 255 at one code of the sweep, the string a little bowed."""
    line = (CODES + 0.01 * np.sin(CODES / 40)) * LSB
    return np.tile(line, (CODES.size, 1))


def write(path, out, values, codes=CODES):
    """A file as wrdata writes it: the time beside every vector, the code first, one row a code."""
    time = np.arange(1, codes.size + 1) * 1e-6
    columns = [codes, out] + [values[:, k] for k in range(values.shape[1])]
    table = np.column_stack([np.column_stack([time, column]) for column in columns])
    np.savetxt(path, table, fmt="%.12e")
    return path


def run(tmp_path, out, values=None):
    values = taps() if values is None else values
    return treedc.measure(*treedc.read(write(tmp_path / "treedc.txt", out, values)))


def selected(values):
    return values[np.arange(CODES.size), CODES - treedc.FIRST]


def test_exact_path(tmp_path):
    print("treedc: output equal to the selected tap at every code")
    values = taps()
    error, _ = run(tmp_path, selected(values), values)
    assert error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_one_code_off(tmp_path, shift):
    print(f"treedc: code 100 off by {shift} LSB")
    values = taps()
    out = selected(values)
    out[100 - treedc.FIRST] += shift * LSB
    error, code = run(tmp_path, out, values)
    assert error == pytest.approx(0.03, rel=1e-6)
    assert code == 100


@pytest.mark.parametrize("first, second", [(0.01, -0.05), (-0.05, 0.01)])
def test_worst_of_two_codes(tmp_path, first, second):
    print(f"treedc: codes 60 and 200 off by {first} and {second} LSB")
    values = taps()
    out = selected(values)
    out[60 - treedc.FIRST] += first * LSB
    out[200 - treedc.FIRST] += second * LSB
    error, code = run(tmp_path, out, values)
    assert error == pytest.approx(0.05, rel=1e-6)
    assert code == (200 if abs(second) > abs(first) else 60)


def test_wrong_tap_selected(tmp_path):
    print("treedc: the tree passes the next tap up at every code")
    values = taps()
    out = np.append(selected(values)[1:], values[-1, -1] + LSB)
    error, _ = run(tmp_path, out, values)
    assert error == pytest.approx(1.0, abs=0.02)


def test_missing_file(tmp_path):
    print("treedc: no file")
    with pytest.raises(MeasureError):
        treedc.read(tmp_path / "treedc.txt")


def test_short_sweep(tmp_path):
    print("treedc: sweep stopped at code 200")
    values = taps()[:169]
    path = write(tmp_path / "treedc.txt", selected(taps())[:169], values, CODES[:169])
    with pytest.raises(MeasureError):
        treedc.read(path)


def test_codes_out_of_order(tmp_path):
    print("treedc: two codes swapped in the sweep")
    codes = CODES.copy()
    codes[[10, 11]] = codes[[11, 10]]
    path = write(tmp_path / "treedc.txt", selected(taps()), taps(), codes)
    with pytest.raises(MeasureError):
        treedc.read(path)


def test_garbled_file(tmp_path):
    print("treedc: text in place of numbers")
    path = tmp_path / "treedc.txt"
    path.write_text("code tree_out\nnot numbers\n")
    with pytest.raises(MeasureError):
        treedc.read(path)
