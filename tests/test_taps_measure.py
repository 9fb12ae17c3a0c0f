"""Tap INL of the string on known taps"""

import numpy as np
import pytest

from measure import taps
from measure.waveform import MeasureError

VREF = 1.2
LSB = VREF / 256
TOP = 1.1995


def ideal():
    return np.arange(1, 256) * LSB


def write(path, values, top=TOP, rows=1):
    """A file as wrdata writes it after one operating point: a scale and a value for each vector."""
    values = np.append(values, top)
    row = np.column_stack([np.ones_like(values), values]).ravel()
    np.savetxt(path, np.tile(row, (rows, 1)), fmt="%.12e")
    return path


def run(tmp_path, values, top=TOP):
    return taps.measure(*taps.read(write(tmp_path / "taps.txt", values, top)))


def test_ideal_string(tmp_path):
    print("taps: evenly spaced taps")
    result = run(tmp_path, 0.004 + 0.98 * ideal())
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_one_tap_moved(tmp_path, shift):
    print(f"taps: tap 100 moved by {shift} LSB")
    values = ideal()
    values[99] += shift * LSB
    result = run(tmp_path, values)
    assert result["inl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert result["inl_code"] == 100


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_worst_of_two_taps(tmp_path, first, second):
    print(f"taps: taps 60 and 200 moved by {first} and {second} LSB")
    values = ideal()
    values[59] += first * LSB
    values[199] += second * LSB
    result = run(tmp_path, values)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["inl_code"] == (60 if abs(first) > abs(second) else 200)


def test_taps_below_32_are_left_out(tmp_path):
    print("taps: a tap below 32 moved by 1 LSB")
    values = ideal()
    values[9] += LSB
    assert run(tmp_path, values)["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_section_step(tmp_path):
    print("taps: every tap from 128 up raised by 0.5 LSB")
    values = ideal()
    values[127:] += 0.5 * LSB
    result = run(tmp_path, values)
    lsb = (values[254] - values[31]) / 223
    line = values[31] + lsb * np.arange(224)
    assert result["inl_lsb"] == pytest.approx(np.abs(values[31:] - line).max() / lsb, rel=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1.5 * LSB / lsb - 1, rel=1e-9)
    assert result["dnl_code"] == 128


def test_missing_file_fails(tmp_path):
    print("taps: no wrdata file")
    with pytest.raises(MeasureError):
        taps.read(tmp_path / "taps.txt")


def test_garbled_file_fails(tmp_path):
    print("taps: garbled and short files")
    path = tmp_path / "taps.txt"
    path.write_text("1.0 0.5 nonsense\n")
    with pytest.raises(MeasureError):
        taps.read(path)
    with pytest.raises(MeasureError):
        taps.read(write(path, ideal()[:200]))
    with pytest.raises(MeasureError):
        taps.read(write(path, ideal(), rows=2))


def test_taps_above_the_reference_fail(tmp_path):
    print("taps: taps above VREFH")
    with pytest.raises(MeasureError):
        run(tmp_path, ideal(), top=0.5)


def test_main_prints_figures(tmp_path, capsys):
    print("taps: printed figures")
    values = ideal()
    values[149] -= 0.25 * LSB
    assert taps.main([str(write(tmp_path / "taps.txt", values))]) == 0
    out = capsys.readouterr().out
    assert "inl_lsb = 0.25000" in out
    assert "dnl_lsb = 0.25000" in out
