"""Linearity measurement on known transfer curves"""

import numpy as np
import pytest

from measure import linearity

LSB = 1.2 / 256
CODES = np.arange(256)
PEAK = 111.5 ** 2
# buffer input sweep of the deck
GRID = np.linspace(0.13, 1.21, 55)


def ideal():
    return CODES * LSB


def write(folder, codes, tree, vin=None, vout=None):
    """Both files as the deck's wrdata writes them, and an exact unity buffer by default.

    Codes are recorded at integer + 0.25, and each is followed by a point at integer + 0.75, where the
    reference is at 0 V and the tree output near 0 V.
    """
    codes = np.asarray(codes)
    sweep = np.column_stack([codes + linearity.CODE_OFFSET, codes + linearity.DIP_OFFSET]).ravel()[:-1]
    values = np.column_stack([tree, np.full(codes.size, 1e-7)]).ravel()[:-1]
    vin = GRID if vin is None else np.asarray(vin)
    vout = vin if vout is None else np.asarray(vout)
    np.savetxt(folder / linearity.TREE_FILE, np.column_stack([sweep, sweep, sweep, values]), fmt="%.12e")
    np.savetxt(folder / linearity.BUFFER_FILE, np.column_stack([vin, vin, vin, vout]), fmt="%.12e")
    return folder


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


# tree output read off the buffer's own transfer curve

def codes_from(first=32):
    return np.arange(first, 256)


def test_exact_unity_buffer_gives_the_tree_output():
    print("linearity: exact unity buffer, tree output at code x LSB with code 90 moved 0.2 LSB")
    codes = codes_from()
    tree = codes * LSB
    tree[90 - 32] += 0.2 * LSB
    codes, curve, error = linearity.compose(codes, tree, GRID, GRID)
    assert curve == pytest.approx(tree, abs=1e-12)
    assert error == pytest.approx(0, abs=1e-9)
    result = linearity.figures(codes, curve)
    assert result["inl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert result["inl_code"] == 90


def test_buffer_offset_and_gain():
    print("linearity: buffer VOUT = 2 mV + 0.998 vin")
    codes = codes_from()
    tree = codes * LSB
    codes, curve, _ = linearity.compose(codes, tree, GRID, 0.002 + 0.998 * GRID)
    assert curve == pytest.approx(0.002 + 0.998 * tree, abs=1e-12)
    result = linearity.figures(codes, curve)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(0.998 * LSB * 1e3, abs=1e-9)
    assert result["vout_mv"][128] == pytest.approx(2 + 0.998 * 600, abs=1e-9)


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_tree_error_reaches_vout_with_its_sign(shift):
    print(f"linearity: tree output at code 100 off by {shift} LSB, buffer gain 0.998")
    codes = codes_from()
    tree = codes * LSB
    tree[100 - 32] += shift * LSB
    codes, curve, _ = linearity.compose(codes, tree, GRID, 0.002 + 0.998 * GRID)
    assert curve[100 - 32] - (0.002 + 0.998 * 100 * LSB) == pytest.approx(0.998 * shift * LSB, abs=1e-12)
    result = linearity.figures(codes, curve)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["inl_code"] == 100
    assert result["min_step_lsb"] == pytest.approx(0.7, abs=1e-9)
    step_into_100 = (curve[100 - 32] - curve[99 - 32]) / (result["lsb_mv"] * 1e-3)
    assert step_into_100 == pytest.approx(1 + shift, abs=1e-9)


def test_curved_buffer_between_grid_points():
    print("linearity: buffer VOUT = vin + 0.05 vin^2 on a 10 mV grid, tree output off the grid")
    codes = codes_from()
    tree = codes * LSB + 1e-4 * (codes % 3 == 0)
    _, curve, _ = linearity.compose(codes, tree, GRID, GRID + 0.05 * GRID ** 2)
    assert curve == pytest.approx(tree + 0.05 * tree ** 2, abs=1e-12)


def test_bowed_buffer_adds_its_bow():
    print("linearity: buffer bowed by 0.2 LSB at mid-range, ideal tree")
    codes = codes_from()
    tree = codes * LSB
    low, high = tree[0], tree[-1]
    bow = lambda v: 0.2 * LSB * 4 * (v - low) * (high - v) / (high - low) ** 2
    _, curve, _ = linearity.compose(codes, tree, GRID, GRID + bow(GRID))
    result = linearity.figures(codes, curve)
    assert result["inl_lsb"] == pytest.approx(0.2, abs=1e-4)


def test_compose_keeps_unordered_codes():
    codes = codes_from()[::-1]
    tree = codes * LSB + 2e-4 * (codes == 40)
    codes, curve, _ = linearity.compose(codes, tree, GRID, GRID)
    assert curve[codes == 40][0] == pytest.approx(40 * LSB + 2e-4, abs=1e-12)


@pytest.mark.parametrize("code, shift", [(255, 0.03), (32, -0.03)])
def test_tree_output_outside_the_sweep_fails(code, shift):
    print(f"linearity: tree output at code {code} moved {shift} V, past the end of the buffer sweep")
    codes = codes_from()
    tree = codes * LSB
    tree[code - 32] += shift
    with pytest.raises(linearity.MeasureError, match=f"code {code} .* outside"):
        linearity.compose(codes, tree, GRID, GRID)


def test_coarse_buffer_sweep_fails():
    print("linearity: buffer with a 5 mV ripple of 40 mV period on a 10 mV grid")
    ripple = GRID + 0.005 * np.sin(2 * np.pi * GRID / 0.04)
    with pytest.raises(linearity.MeasureError, match="too coarse"):
        linearity.compose(codes_from(), codes_from() * LSB, GRID, ripple)


def test_buffer_input_must_rise():
    vin = GRID.copy()
    vin[50] = vin[49]
    with pytest.raises(linearity.MeasureError, match="does not rise"):
        linearity.compose(codes_from(), codes_from() * LSB, vin, vin)


def test_short_buffer_sweep_fails():
    with pytest.raises(linearity.MeasureError, match="too few"):
        linearity.compose(codes_from(), codes_from() * LSB, GRID[:5], GRID[:5])


# files

def test_file_round_trip(tmp_path, monkeypatch, capsys):
    print("linearity: both files in SIGNOFF_DIR, buffer 0.3 mV low")
    codes = codes_from()
    tree = codes * LSB
    tree[128 - 32] += 0.2 * LSB
    write(tmp_path, codes, tree, vout=GRID - 3e-4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["inl_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert float(printed["dnl_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert float(printed["min_step_lsb"]) == pytest.approx(0.8, abs=1e-4)
    assert float(printed["vout_code128_mv"]) == pytest.approx(600 + 0.2 * LSB * 1e3 - 0.3, abs=1e-4)
    assert float(printed["vout_code32_mv"]) == pytest.approx(150 - 0.3, abs=1e-4)


def test_folder_argument(tmp_path, capsys):
    write(tmp_path, codes_from(), codes_from() * LSB)
    assert linearity.main([str(tmp_path)]) == 0
    assert "inl_lsb = 0.00000" in capsys.readouterr().out


@pytest.mark.parametrize("name", [linearity.TREE_FILE, linearity.BUFFER_FILE])
def test_missing_file(tmp_path, name):
    print(f"linearity: {name} missing")
    write(tmp_path, codes_from(), codes_from() * LSB)
    (tmp_path / name).unlink()
    with pytest.raises(linearity.MeasureError, match="missing"):
        linearity.measure(tmp_path)


def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(linearity.MeasureError, match="SIGNOFF_DIR"):
        linearity.main([])


def test_short_code_sweep(tmp_path):
    print("linearity: code sweep stops at code 200")
    codes = np.arange(32, 201)
    write(tmp_path, codes, codes * LSB)
    with pytest.raises(linearity.MeasureError, match="missing"):
        linearity.measure(tmp_path)


@pytest.mark.parametrize("name", [linearity.TREE_FILE, linearity.BUFFER_FILE])
def test_empty_file(tmp_path, name):
    write(tmp_path, codes_from(), codes_from() * LSB)
    (tmp_path / name).write_text("")
    with pytest.raises(linearity.MeasureError, match="empty"):
        linearity.measure(tmp_path)


@pytest.mark.parametrize("name", [linearity.TREE_FILE, linearity.BUFFER_FILE])
def test_garbled_file(tmp_path, name):
    print(f"linearity: {name} garbled")
    write(tmp_path, codes_from(), codes_from() * LSB)
    lines = (tmp_path / name).read_text().splitlines()
    lines[40] = "0.25 nan? 0.25 overflow"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(linearity.MeasureError, match="not a table"):
        linearity.measure(tmp_path)


@pytest.mark.parametrize("name", [linearity.TREE_FILE, linearity.BUFFER_FILE])
def test_wrong_columns(tmp_path, name):
    write(tmp_path, codes_from(), codes_from() * LSB)
    data = np.loadtxt(tmp_path / name)
    np.savetxt(tmp_path / name, data[:, :2])
    with pytest.raises(linearity.MeasureError, match="columns"):
        linearity.measure(tmp_path)


def test_eight_columns_of_the_old_deck(tmp_path):
    print("linearity: the old split deck's single file in place of the code sweep")
    write(tmp_path, codes_from(), codes_from() * LSB)
    sweep = np.arange(31, 256) + 0.25
    ideal_old = np.arange(31, 256) * LSB
    np.savetxt(tmp_path / linearity.TREE_FILE,
               np.column_stack([sweep, sweep, sweep, ideal_old, sweep, ideal_old, sweep, ideal_old]))
    with pytest.raises(linearity.MeasureError, match="columns"):
        linearity.measure(tmp_path)


def test_points_between_codes_are_dropped(tmp_path):
    print("linearity: points at integer + 0.75 carry the dipped reference and are not codes")
    codes = codes_from()
    write(tmp_path, codes, codes * LSB)
    read, tree = linearity.read_tree(tmp_path / linearity.TREE_FILE)
    assert read.tolist() == codes.tolist()
    assert tree == pytest.approx(codes * LSB, abs=1e-12)


def test_codes_off_the_grid(tmp_path):
    codes = codes_from()
    write(tmp_path, codes, codes * LSB)
    sweep = codes + 0.5
    np.savetxt(tmp_path / linearity.TREE_FILE, np.column_stack([sweep, sweep, sweep, codes * LSB]))
    with pytest.raises(linearity.MeasureError, match="integer"):
        linearity.measure(tmp_path)


def test_repeated_code():
    codes = CODES.copy()
    codes[40] = 41
    with pytest.raises(linearity.MeasureError, match="more than once"):
        linearity.figures(codes, ideal())


def test_falling_curve():
    with pytest.raises(linearity.MeasureError, match="does not rise"):
        linearity.figures(CODES, -ideal())
