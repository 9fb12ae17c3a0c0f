"""Linearity measurement on known transfer curves"""

import numpy as np
import pytest

from measure import linearity

LSB = 1.2 / 256
CODES = np.arange(256)
PEAK = 111.5 ** 2


def ideal():
    return CODES * LSB


def write(path, codes, vout, tree=None, vin=None):
    """A file as the deck's wrdata writes it, codes at integer + 0.25; by default the tree output is the buffer input."""
    sweep = np.asarray(codes) + linearity.CODE_OFFSET
    vin = np.asarray(codes) * LSB if vin is None else vin
    tree = vin if tree is None else tree
    rows = np.column_stack([sweep, sweep, sweep, vout, sweep, tree, sweep, vin])
    np.savetxt(path, rows, fmt="%.12e")
    return path


def measure(vout, codes=CODES):
    return linearity.figures(codes, vout)


# known curves

def test_ideal_line_with_offset_and_gain_has_no_error():
    print("linearity: straight line with offset and gain")
    result = measure(0.011 + 1.03 * ideal())
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_one_tap_moved(shift):
    print(f"linearity: code 100 moved by {shift} LSB")
    vout = ideal()
    vout[100] += shift * LSB
    result = measure(vout)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(0.7, abs=1e-9)
    assert result["inl_code"] == 100


def test_bow():
    print("linearity: 0.4 LSB bow through codes 32 and 255")
    vout = ideal() + 0.4 * LSB * (CODES - 32) * (255 - CODES) / PEAK
    result = measure(vout)
    assert result["inl_lsb"] == pytest.approx(0.4 * 111 * 112 / PEAK, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.4 * 222 / PEAK, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(1 - 0.4 * 222 / PEAK, abs=1e-9)


def test_codes_below_32_are_ignored():
    print("linearity: flat floor below code 32")
    vout = ideal()
    vout[:32] = vout[32]
    vout[5] = 0.9
    result = measure(vout)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(1, abs=1e-9)


def test_code_255_is_the_upper_end():
    print("linearity: code 255 half an LSB high")
    vout = ideal()
    vout[255] += 0.5 * LSB
    gain = 1 + 0.5 / 223
    result = measure(vout)
    assert result["inl_lsb"] == pytest.approx(222 * 0.5 / 223 / gain, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1.5 / gain - 1, abs=1e-9)
    assert result["inl_code"] == 254


def test_code_32_is_the_lower_end():
    print("linearity: code 32 half an LSB low")
    vout = ideal()
    vout[32] -= 0.5 * LSB
    result = measure(vout)
    gain = 1 + 0.5 / 223
    assert result["inl_lsb"] == pytest.approx(222 * 0.5 / 223 / gain, abs=1e-9)
    assert result["inl_code"] == 33


# worst of two errors

@pytest.mark.parametrize("small, large", [((60, 0.2), (200, -0.35)), ((200, 0.2), (60, -0.35))])
def test_worst_of_two_errors(small, large):
    print(f"linearity: errors {small} and {large}")
    vout = ideal()
    for code, shift in (small, large):
        vout[code] += shift * LSB
    result = measure(vout)
    assert result["inl_lsb"] == pytest.approx(0.35, abs=1e-9)
    assert result["inl_code"] == large[0]
    assert result["dnl_lsb"] == pytest.approx(0.35, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(0.65, abs=1e-9)


def test_non_monotonic_step_is_negative():
    print("linearity: code 150 below code 149")
    vout = ideal()
    vout[150] -= 1.4 * LSB
    result = measure(vout)
    assert result["min_step_lsb"] == pytest.approx(-0.4, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1.4, abs=1e-9)


def test_unordered_codes_are_sorted():
    print("linearity: codes in reverse order")
    vout = ideal()
    vout[77] += 0.1 * LSB
    result = measure(vout[::-1], CODES[::-1])
    assert result["inl_lsb"] == pytest.approx(0.1, abs=1e-9)


# buffer input fed from the bench, tree output beside it

def buffer_line(vin):
    return 0.002 + 0.998 * vin


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_tree_error_reaches_vout_with_its_sign(shift):
    print(f"linearity: tree output at code 100 off by {shift} LSB, buffer gain 0.998")
    vin = ideal()
    tree = vin.copy()
    tree[100] += shift * LSB
    codes, curve, gain = linearity.compose(CODES, buffer_line(vin), tree, vin)
    assert gain == pytest.approx(np.full(256, 0.998), abs=1e-9)
    assert curve[100] - buffer_line(vin[100]) == pytest.approx(0.998 * shift * LSB, abs=1e-12)
    result = linearity.figures(codes, curve)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["inl_code"] == 100
    assert result["min_step_lsb"] == pytest.approx(0.7, abs=1e-9)
    step_into_100 = (curve[100] - curve[99]) / (result["lsb_mv"] * 1e-3)
    assert step_into_100 == pytest.approx(1 + shift, abs=1e-9)


def test_curved_buffer_follows_the_tree():
    print("linearity: buffer VOUT = vin + 0.05 vin^2, tree 0.1 mV off at every third code")
    vin = ideal()
    tree = vin + 1e-4 * (CODES % 3 == 0)
    codes, curve, gain = linearity.compose(CODES, vin + 0.05 * vin ** 2, tree, vin)
    assert curve == pytest.approx(tree + 0.05 * tree ** 2, abs=1e-7)


def test_compose_sorts_codes():
    vin = ideal()
    tree = vin + 2e-4 * (CODES == 40)
    codes, curve, gain = linearity.compose(CODES[::-1], buffer_line(vin)[::-1], tree[::-1], vin[::-1])
    assert codes[0] == 0 and codes[-1] == 255
    assert curve[40] - buffer_line(vin[40]) == pytest.approx(0.998 * 2e-4, abs=1e-12)


def test_compose_needs_consecutive_codes():
    keep = CODES != 90
    vin = ideal()
    with pytest.raises(linearity.MeasureError, match="consecutive"):
        linearity.compose(CODES[keep], vin[keep], vin[keep], vin[keep])


def test_compose_needs_a_rising_input():
    vin = ideal()
    flat = vin.copy()
    flat[50] = flat[49]
    with pytest.raises(linearity.MeasureError, match="does not rise"):
        linearity.compose(CODES, vin, vin, flat)


# files

def test_file_round_trip(tmp_path, monkeypatch, capsys):
    print("linearity: file in SIGNOFF_DIR")
    tree = ideal()
    tree[128] += 0.2 * LSB
    write(tmp_path / linearity.FILE, CODES, ideal(), tree=tree)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["inl_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert float(printed["dnl_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert float(printed["min_step_lsb"]) == pytest.approx(0.8, abs=1e-4)
    assert float(printed["vout_code128_mv"]) == pytest.approx(600 + 0.2 * LSB * 1e3, abs=1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(linearity.MeasureError, match="missing"):
        linearity.read(tmp_path / linearity.FILE)


def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(linearity.MeasureError, match="SIGNOFF_DIR"):
        linearity.main([])


def test_short_file(tmp_path):
    path = write(tmp_path / "short.txt", CODES[:200], ideal()[:200])
    codes, vout, tree, vin = linearity.read(path)
    with pytest.raises(linearity.MeasureError, match="missing"):
        linearity.figures(codes, vout)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(linearity.MeasureError):
        linearity.read(path)


def test_garbled_file(tmp_path):
    path = write(tmp_path / "garbled.txt", CODES, ideal())
    lines = path.read_text().splitlines()
    lines[40] = "0.25 nan? 0.25 overflow"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(linearity.MeasureError, match="not a table"):
        linearity.read(path)


def test_wrong_columns(tmp_path):
    path = tmp_path / "two.txt"
    np.savetxt(path, np.column_stack([CODES + 0.25, ideal()]))
    with pytest.raises(linearity.MeasureError, match="columns"):
        linearity.read(path)


def test_four_columns_of_the_old_deck(tmp_path):
    path = tmp_path / "four.txt"
    sweep = CODES + 0.25
    np.savetxt(path, np.column_stack([sweep, sweep, sweep, ideal()]))
    with pytest.raises(linearity.MeasureError, match="columns"):
        linearity.read(path)


def test_codes_off_the_grid(tmp_path):
    path = tmp_path / "grid.txt"
    sweep = CODES + 0.5
    np.savetxt(path, np.column_stack([sweep, sweep, sweep, ideal(), sweep, ideal(), sweep, ideal()]))
    with pytest.raises(linearity.MeasureError, match="integer"):
        linearity.read(path)


def test_repeated_code():
    codes = CODES.copy()
    codes[40] = 41
    with pytest.raises(linearity.MeasureError, match="more than once"):
        linearity.figures(codes, ideal())


def test_falling_curve():
    with pytest.raises(linearity.MeasureError, match="does not rise"):
        linearity.figures(CODES, -ideal())
