"""Whole-DAC model and model bench tests"""

import math

import numpy as np
import pytest

from benches import generate_model
from measure.waveform import MeasureError
from model import bench
from model.dac import CODES, Buffer, BufferCurve, Dac, Dynamics, ModelError, String, Tree, linearity

VREF = 1.2
LSB = VREF / CODES
GRID = np.linspace(0.0, 1.25, 251)


def equal_string():
    return np.arange(CODES) * LSB


def follower(offset=0.0, gain=1.0):
    return BufferCurve(GRID, gain * GRID + offset)


def slow_buffer():
    return Dynamics(2e6, 1e12, 1e12)


def dac(taps=None, buffer=None, tree=None, tap_resistance=None, dynamics=None):
    return Dac(equal_string() if taps is None else taps,
               np.zeros(CODES) if tap_resistance is None else tap_resistance,
               Tree.ideal() if tree is None else tree,
               follower() if buffer is None else buffer,
               slow_buffer() if dynamics is None else dynamics)


# equal units and a unit-gain buffer
def test_equal_string_and_known_offset_give_codes_plus_offset():
    model = dac(buffer=follower(offset=1e-3))
    print(f"code 200: {model.vout()[200] * 1e3:.6f} mV")
    assert model.vout() == pytest.approx(equal_string() + 1e-3, abs=1e-12)
    assert model.offset() == pytest.approx(1e-3, abs=1e-12)
    assert model.buffer.offset_at(0.6) == pytest.approx(1e-3, abs=1e-12)
    inl, dnl = linearity(model.vout())
    assert np.abs(inl).max() < 1e-9 and np.abs(dnl).max() < 1e-9


def test_gain_is_read_off_the_table_and_leaves_no_inl():
    model = dac(buffer=follower(offset=-2e-3, gain=0.99))
    gain = model.buffer.gain_between(0.15, 1.2)
    print(f"gain {gain:.6f}, offset at 0.6 V {model.buffer.offset_at() * 1e3:.4f} mV")
    assert gain == pytest.approx(0.99, abs=1e-9)
    assert model.buffer.offset_at() == pytest.approx(-2e-3 - 0.006, abs=1e-9)
    assert np.abs(linearity(model.vout())[0]).max() < 1e-9


def test_low_codes_follow_the_table_where_the_output_leaves_saturation():
    # output held near 4 mV at the bottom, as the second stage in triode does
    floor = 4e-3
    vout = floor + np.logaddexp(0.0, (GRID - floor) / 1e-3) * 1e-3
    model = dac(buffer=BufferCurve(GRID, vout))
    print(f"code 0 {model.vout()[0] * 1e3:.4f} mV, code 1 {model.vout()[1] * 1e3:.4f} mV")
    assert model.vout()[0] == pytest.approx(floor + math.log1p(math.exp(-4.0)) * 1e-3, rel=1e-4)
    assert model.vout()[100] == pytest.approx(100 * LSB, abs=1e-6)


def test_a_bump_gives_known_inl_and_dnl():
    taps = equal_string()
    taps[100] += 0.5 * LSB
    inl, dnl = linearity(dac(taps=taps).vout())
    print(f"INL at 100: {inl[100 - 32]:.6f}, DNL at 100 and 101: {dnl[100 - 32]:.6f} {dnl[101 - 32]:.6f}")
    assert inl[100 - 32] == pytest.approx(0.5, abs=1e-6)
    assert dnl[100 - 32] == pytest.approx(0.5, abs=1e-6)
    assert dnl[101 - 32] == pytest.approx(-0.5, abs=1e-6)
    assert np.abs(np.delete(inl, 100 - 32)).max() < 1e-6


def test_endpoint_fit_uses_codes_32_and_255():
    # a straight line through the taps with a different value at code 0 leaves no INL over 32 to 255
    taps = 0.01 + 0.98 * equal_string()
    taps[0] = 0.0
    inl, _ = linearity(dac(taps=taps).vout())
    assert np.abs(inl).max() < 1e-9


# string network
R_UNIT = 100.0


def string_of_equal_units(coarse_units=16):
    return String(np.full(16, coarse_units * R_UNIT), np.full((16, 16), R_UNIT), VREF, 10.0)


def test_string_of_equal_units_has_equal_steps_and_known_resistances():
    # 16 sections of 8 units (16 || 16), 128 units in all behind the 10 ohm source
    string = string_of_equal_units()
    taps = string.voltages()
    step = VREF * 128 * R_UNIT / (128 * R_UNIT + 10.0) / 256
    resistance = string.tap_resistance()
    above = 1600.0 * (15 * 800.0 + 10.0) / (1600.0 + 15 * 800.0 + 10.0)
    print(f"step {np.diff(taps).mean() * 1e3:.6f} mV, mid-scale {resistance[128]:.4f} ohm, "
          f"tap 8 {resistance[8]:.4f} ohm")
    assert taps == pytest.approx(np.arange(257) * step, abs=1e-12)
    assert resistance[128] == pytest.approx(6400.0 * 6410.0 / 12810.0, rel=1e-9)
    assert resistance[8] == pytest.approx(800.0 * (800.0 + above) / (1600.0 + above), rel=1e-9)
    assert resistance[256] == pytest.approx(10.0 * 12800.0 / 12810.0, rel=1e-9)
    assert resistance[0] == 0.0


def test_string_with_its_coarse_resistors_halved_reads_otherwise():
    resistance = string_of_equal_units(8).tap_resistance()[128]
    section = 800.0 * 1600.0 / 2400.0
    print(f"mid-scale {resistance:.4f} ohm with the coarse resistors halved")
    assert resistance == pytest.approx(8 * section * (8 * section + 10.0) / (16 * section + 10.0), rel=1e-9)


def drawn_string(seed=5):
    generator = np.random.default_rng(seed)
    return String(41e3 * (1 + 0.01 * generator.standard_normal(16)),
                  258.0 * (1 + 0.01 * generator.standard_normal((16, 16))), VREF, 10.0)


def test_string_is_found_again_from_its_two_operating_points():
    string = drawn_string()
    found = String.from_operating_points(string.voltages(), bench.string_response(string), generate_model.TEST_TAP,
                                         generate_model.STRING_TEST_CURRENT, VREF, 10.0)
    print(f"coarse 0 {found.coarse[0]:.6f} against {string.coarse[0]:.6f} ohm")
    assert found.coarse == pytest.approx(string.coarse, rel=1e-9)
    assert found.fine == pytest.approx(string.fine, rel=1e-9)


def test_string_read_with_the_wrong_test_current_is_off():
    string = drawn_string()
    found = String.from_operating_points(string.voltages(), bench.string_response(string), generate_model.TEST_TAP,
                                         generate_model.STRING_TEST_CURRENT / 2, VREF, 10.0)
    assert not np.allclose(found.fine, string.fine, rtol=0.1)


@pytest.mark.parametrize("change, message", [
    (lambda reference, test: (reference, reference * 0.01), "did not part"),
    (lambda reference, test: (reference[:-1], test[:-1]), "do not make fine strings"),
    (lambda reference, test: (reference[::-1], test), "do not rise"),
    (lambda reference, test: (np.where(np.arange(257) == 3, np.nan, reference), test), "not numbers"),
])
def test_garbled_string_operating_points_fail(change, message):
    string = drawn_string()
    reference, test = change(string.voltages(), bench.string_response(string))
    with pytest.raises(ModelError, match=message):
        String.from_operating_points(reference, test, generate_model.TEST_TAP, generate_model.STRING_TEST_CURRENT,
                                     VREF, 10.0)


def write_string_files(folder, string):
    for name, values in (("model_string_taps.txt", string.voltages()), ("model_string_test.txt",
                                                                        bench.string_response(string))):
        row = np.column_stack([np.zeros(256), values[1:]]).ravel()
        np.savetxt(folder / name, row[None, :])


def test_bench_reads_the_string_files(tmp_path):
    string = drawn_string()
    write_string_files(tmp_path, string)
    found, miss = bench.read_string(tmp_path, VREF)
    print(f"network misses the test point by {miss * 1e6:.6f} uV")
    assert found.fine == pytest.approx(string.fine, rel=1e-7)
    assert miss < 1e-9


def test_missing_string_file_fails(tmp_path):
    write_string_files(tmp_path, drawn_string())
    (tmp_path / "model_string_test.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        bench.read_string(tmp_path, VREF)


def test_model_takes_its_taps_from_the_string():
    string = string_of_equal_units()
    model = Dac.from_string(string, Tree.ideal(), Buffer(0.0, 1.0, 0.0, 0.0), slow_buffer())
    assert model.taps == pytest.approx(string.voltages()[:CODES], abs=1e-15)
    assert model.tap_resistance[128] == pytest.approx(6400.0 * 6410.0 / 12810.0, rel=1e-9)


# buffer equations
def test_buffer_without_knee_or_floor_is_offset_and_gain():
    buffer = Buffer(offset=1e-3, gain=0.99, knee=0.0, floor=0.0)
    vin = np.array([0.2, 0.6, 1.0])
    print(f"VOUT {buffer(vin)}")
    assert buffer(vin) == pytest.approx(0.6 + 1e-3 + 0.99 * (vin - 0.6), abs=1e-15)
    assert buffer.offset_at(0.6) == pytest.approx(1e-3, abs=1e-15)
    assert buffer.gain_between(0.2, 1.0) == pytest.approx(0.99, rel=1e-12)


def test_buffer_knee_and_floor_have_known_answers():
    buffer = Buffer(offset=0.0, gain=1.0, knee=1e-3, floor=0.5e-3)
    # at VL = 0: VOUT^2 - 0.5 mV VOUT - 1 mV^2 = 0
    found = float(buffer(0.0))
    print(f"VOUT at 0 V in: {found * 1e3:.6f} mV")
    assert found == pytest.approx((0.5e-3 + math.sqrt(0.25e-6 + 4e-6)) / 2, rel=1e-12)
    for vin in (-0.2, -5e-3, 10e-3, 0.6):
        vout = float(buffer(vin))
        assert (vout - vin) * (vout - 0.5e-3) == pytest.approx(1e-6, rel=1e-6)
        assert vout > max(vin, 0.5e-3)
    # far above ground the output sits knee^2 / VL over VL, far below it rests on the floor
    assert float(buffer(0.5)) - 0.5 == pytest.approx(1e-6 / 0.4995, rel=1e-3)
    assert float(buffer(-100.0)) == pytest.approx(0.5e-3, abs=1e-8)


def test_buffer_is_found_again_from_its_own_sweep():
    truth = Buffer(offset=-0.2e-3, gain=1.00001, knee=1.3e-3, floor=0.4e-3)
    found = Buffer.from_sweep(GRID, truth(GRID))
    print(f"found {found}")
    assert found.offset == pytest.approx(truth.offset, abs=1e-9)
    assert found.gain == pytest.approx(truth.gain, abs=1e-9)
    assert found.knee == pytest.approx(truth.knee, rel=1e-4)
    assert found.floor == pytest.approx(truth.floor, rel=1e-3)


@pytest.mark.parametrize("name", ["knee", "floor"])
def test_buffer_from_sweep_sees_a_knee_or_floor_twice_as_high(name):
    base = {"offset": 0.0, "gain": 1.0, "knee": 1e-3, "floor": 0.3e-3}
    low = Buffer.from_sweep(GRID, Buffer(**base)(GRID))
    high = Buffer.from_sweep(GRID, Buffer(**(base | {name: 2 * base[name]}))(GRID))
    print(f"{name}: {getattr(low, name) * 1e3:.4f} and {getattr(high, name) * 1e3:.4f} mV")
    assert getattr(high, name) / getattr(low, name) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 2.5, 1e-3, 0.0), "not that of a follower"),
    ((0.0, 1.0, -1e-3, 0.0), "must not be negative"),
    ((0.0, 1.0, 1e-3, -1e-4), "must not be negative"),
    ((math.nan, 1.0, 1e-3, 0.0), "must be a number"),
    (("1", 1.0, 1e-3, 0.0), "must be a number"),
])
def test_impossible_buffer_fails(arguments, message):
    with pytest.raises(ModelError, match=message):
        Buffer(*arguments)


@pytest.mark.parametrize("vin, vout, message", [
    (GRID[GRID > 0.12], GRID[GRID > 0.12], "3 points below"),
    (GRID, GRID - 0.01, "not positive"),
    (GRID[::-1], GRID, "does not rise"),
])
def test_sweep_that_cannot_give_the_buffer_fails(vin, vout, message):
    with pytest.raises(ModelError, match=message):
        Buffer.from_sweep(vin, vout)


# tree
def test_tree_from_sweeps_has_known_answer():
    ideal = equal_string()
    resistance, leakage = 20e3, 1e-9
    open_circuit = ideal + leakage * resistance
    loaded = open_circuit + resistance * 1e-6
    tree = Tree.from_sweeps(ideal, open_circuit, loaded, 1e-6)
    assert tree.path_resistance == pytest.approx(np.full(CODES, resistance), rel=1e-9)
    assert tree.leakage == pytest.approx(np.full(CODES, leakage), rel=1e-6)
    model = dac(tree=tree, tap_resistance=np.full(CODES, 10e3))
    shift = (model.vin() - ideal).mean()
    print(f"buffer input moved {shift * 1e6:.3f} uV")
    assert shift == pytest.approx(leakage * 30e3, rel=1e-6)


def test_offset_is_taken_at_the_buffer_input_with_a_leaky_tree():
    # 1 nA through 20 kohm of path and 10 kohm of tap lifts the buffer input 30 uV above its tap
    tree = Tree(np.full(CODES, 20e3), np.full(CODES, 1e-9))
    model = dac(tree=tree, tap_resistance=np.full(CODES, 10e3), buffer=Buffer(0.5e-3, 1.0, 0.0, 0.0))
    lifted = model.vout()[128] - model.taps[128]
    print(f"offset {model.offset() * 1e6:.3f} uV, VOUT over the tap {lifted * 1e6:.3f} uV")
    assert lifted == pytest.approx(0.5e-3 + 30e-6, abs=1e-12)
    assert model.offset() == pytest.approx(0.5e-3, abs=1e-12)
    assert model.offset(200) == pytest.approx(0.5e-3, abs=1e-12)


def test_tree_whose_test_current_does_nothing_fails():
    ideal = equal_string()
    with pytest.raises(ModelError, match="did not raise"):
        Tree.from_sweeps(ideal, ideal, ideal, 1e-6)


# dynamics
def test_linear_settling_has_known_answer():
    dynamics = slow_buffer()
    tau = 1 / (2 * math.pi * 2e6)
    expected = tau * math.log(0.3 / 2.3e-3)
    found = dynamics.settle_time(0.3, 0.6)
    print(f"settle {found * 1e6:.4f} us against {expected * 1e6:.4f} us")
    assert found == pytest.approx(expected, rel=1e-9)
    assert abs(dynamics.step(found, 0.3, 0.6) - 0.6) == pytest.approx(2.3e-3, rel=1e-9)


@pytest.mark.parametrize("up, down", [(1e6, 3e6), (3e6, 1e6)])
def test_slewing_uses_the_rate_of_its_direction(up, down):
    dynamics = Dynamics(2e6, up, down)
    tau = dynamics.tau
    for start, end, slew in ((0.3, 0.6, up), (0.6, 0.3, down)):
        expected = (0.3 - slew * tau) / slew + tau * math.log(slew * tau / 2.3e-3)
        found = dynamics.settle_time(start, end)
        print(f"{start} to {end} V at {slew / 1e6:g} V/us: {found * 1e6:.4f} us")
        assert found == pytest.approx(expected, rel=1e-9)
        assert dynamics.step(found, start, end) == pytest.approx(end - math.copysign(2.3e-3, end - start), rel=1e-9)


@pytest.mark.parametrize("slew, tolerance", [(2e4, 2.3e-3), (0.5e6, 50e-3)])
def test_slewing_that_ends_inside_the_tolerance_is_judged_against_it(slew, tolerance):
    # slew times tau is under the tolerance, so the output settles while it still slews
    dynamics = Dynamics(2e6, slew, slew / 2)
    assert slew * dynamics.tau < tolerance
    for start, end, rate in ((0.3, 0.6, slew), (0.6, 0.3, slew / 2)):
        expected = (0.3 - tolerance) / rate
        found = dynamics.settle_time(start, end, tolerance)
        print(f"{start} to {end} V at {rate / 1e6:g} V/us to {tolerance * 1e3:g} mV: {found * 1e6:.4f} us")
        assert found == pytest.approx(expected, rel=1e-9)
        assert abs(dynamics.step(found, start, end) - end) == pytest.approx(tolerance, rel=1e-9)
        assert abs(dynamics.step(0.99 * found, start, end) - end) > tolerance


@pytest.mark.parametrize("size", [1e-3, -2e-3, 2.3e-3, 0.0])
def test_step_within_the_tolerance_is_settled_at_once(size):
    dynamics = slow_buffer()
    time = np.linspace(-1e-6, 2e-6, 301)
    found = dynamics.settle_time(0.6, 0.6 + size)
    print(f"step of {size * 1e3:g} mV settles in {found * 1e6:g} us")
    assert found == 0.0
    assert np.abs(dynamics.step(time, 0.6, 0.6 + size) - (0.6 + size)).max() <= 2.3e-3 + 1e-15


@pytest.mark.parametrize("dynamics", [slow_buffer(), Dynamics(2e6, 1e6, 3e6)], ids=["linear", "slewing"])
def test_step_response_holds_its_start_before_the_edge(dynamics):
    before = -np.logspace(-12, -5, 50)
    for start, end in ((0.3, 0.6), (0.6, 0.3)):
        response = dynamics.step(before, start, end)
        print(f"{start} to {end} V: {response.min():.9f} to {response.max():.9f} V before the edge")
        assert response == pytest.approx(np.full(before.size, start), abs=1e-15)
        assert dynamics.step(0.0, start, end) == pytest.approx(start, abs=1e-15)


def test_bench_reads_bandwidth_and_slew_off_known_responses():
    frequency = np.logspace(3, 8, 201)
    closed = 1 / (1 + 1j * frequency / 2e6)
    time = np.linspace(0, 10e-6, 10001)
    step = np.where(time < 5e-6, np.clip(0.3 + 2e6 * (time - 1e-6), 0.3, 0.9),
                    np.clip(0.9 - 1.5e6 * (time - 6e-6), 0.3, 0.9))
    found = bench.dynamics(frequency, closed, time, step)
    print(f"bandwidth {found.bandwidth / 1e6:.4f} MHz, slew {found.slew_up / 1e6:.3f} / {found.slew_down / 1e6:.3f} V/us")
    assert found.bandwidth == pytest.approx(2e6, rel=5e-3)
    assert found.slew_up == pytest.approx(2e6, rel=1e-6)
    assert found.slew_down == pytest.approx(1.5e6, rel=1e-6)


# bad input
@pytest.mark.parametrize("vin, vout, message", [
    (GRID[::-1], GRID, "does not rise"),
    (GRID, np.where(GRID > 0.5, np.nan, GRID), "not numbers"),
    (GRID, GRID[:-1], "must be a list"),
])
def test_garbled_buffer_table_fails(vin, vout, message):
    with pytest.raises(ModelError, match=message):
        BufferCurve(vin, vout)


def test_input_outside_the_table_fails():
    with pytest.raises(ModelError, match="outside the table"):
        dac(taps=equal_string() + 0.1, buffer=BufferCurve(GRID[:200], GRID[:200])).vout()


def test_taps_that_fall_fail():
    taps = equal_string()
    taps[[50, 51]] = taps[[51, 50]]
    with pytest.raises(ModelError, match="do not rise at code 51"):
        dac(taps=taps)


def test_missing_buffer_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bench.read_buffer(tmp_path)


def test_garbled_buffer_table_file_fails(tmp_path):
    (tmp_path / "model_buffer_dc.txt").write_text("0.0 0.0 0.0 0.001\n0.005 0.005 not a number\n")
    with pytest.raises(MeasureError, match="not a table"):
        bench.read_buffer(tmp_path)


def write_piece(folder, piece, count, extra=None):
    """A staircase file of one piece whose VOUT sits 1 mV over each code's ideal level, flat in every window."""
    folder.mkdir(parents=True, exist_ok=True)
    codes, starts, holds, roles = generate_model.sequence(piece, count)
    time, vout, tree = [0.0], [codes[0] * LSB + 1e-3], [codes[0] * LSB]
    for code, start, hold, role in zip(codes, starts, holds, roles):
        level = code * LSB + (extra or {}).get((code, role), 0.0)
        time += [start + 1e-9, start + hold]
        vout += [level + 1e-3, level + 1e-3]
        tree += [level, level]
    np.savetxt(folder / "model_dac.txt", np.column_stack([time, vout, time, tree]))
    return folder


@pytest.mark.parametrize("count", [1, 4])
def test_staircase_is_read_at_the_end_of_each_window(tmp_path, count):
    extra = {(77, generate_model.MEASURED): 1e-6}
    folders = [write_piece(tmp_path / str(piece), piece, count, extra) for piece in range(count)]
    level, tree_out, drift, settle, boundary = bench.read_dac(folders)
    print(f"code 77 {level[77] * 1e3:.6f} mV, offset {(level[128] - tree_out[128]) * 1e3:.4f} mV, drift {drift:g}")
    assert level == pytest.approx(equal_string() + 1e-3 + np.where(np.arange(CODES) == 77, 1e-6, 0), abs=1e-12)
    assert level[128] - tree_out[128] == pytest.approx(1e-3, abs=1e-12)
    assert drift == pytest.approx(0.0, abs=1e-12)
    assert boundary == pytest.approx(0.0, abs=1e-12)
    assert len(settle) == 2 and max(settle) < 3e-9


def test_a_piece_that_starts_off_its_neighbour_shows_in_the_boundary(tmp_path):
    first = generate_model.split(3)[1][0] + 1
    folders = [write_piece(tmp_path / str(piece), piece, 3, {(first, generate_model.LEAD): 5e-6} if piece == 1
                           else None) for piece in range(3)]
    level, _, _, _, boundary = bench.read_dac(folders)
    print(f"piece 2 leads with code {first}, {boundary * 1e6:.3f} uV off the piece above")
    assert boundary == pytest.approx(5e-6, rel=1e-6)
    assert level[first] == pytest.approx(first * LSB + 1e-3, abs=1e-12)


def test_staircase_cut_short_fails(tmp_path):
    np.savetxt(tmp_path / "model_dac.txt", np.column_stack([[0, 1e-6], [0, 0], [0, 1e-6], [0, 0]]))
    with pytest.raises(MeasureError, match="stops at"):
        bench.read_dac([tmp_path])


def test_a_missing_piece_fails(tmp_path):
    folders = [write_piece(tmp_path / str(piece), piece, 3) for piece in range(3)]
    (folders[1] / "model_dac.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        bench.read_dac(folders)


def test_pieces_read_as_too_few_leave_codes_out(tmp_path):
    # the files of pieces 1 and 2 of 3, read as if they were the whole staircase in two pieces
    folders = [write_piece(tmp_path / str(piece), piece, 3) for piece in range(2)]
    with pytest.raises(MeasureError):
        bench.read_dac(folders)


# staircase pieces
@pytest.mark.parametrize("count", [1, 2, 3, 4, 7])
def test_pieces_hold_every_code_once_entered_and_held_as_in_one_staircase(count):
    whole, _, whole_holds, _ = generate_model.sequence()
    held = dict(zip(whole[:CODES], whole_holds[:CODES]))
    seen = []
    for piece in range(count):
        codes, starts, holds, roles = generate_model.sequence(piece, count)
        assert starts[0] == 0.0 and np.allclose(np.diff(starts), holds[:-1])
        for index, (code, hold, role) in enumerate(zip(codes, holds, roles)):
            if role != generate_model.MEASURED:
                continue
            seen.append(code)
            assert hold == held[code], f"code {code} held {hold} against {held[code]}"
            if code not in (0, 255):
                # entered from the code above
                assert index > 0 and codes[index - 1] == code + 1
    print(f"{count} pieces: {[generate_model.split(count)[piece][0] for piece in range(count)]} lead the pieces")
    assert sorted(seen) == list(range(CODES))
    last = generate_model.sequence(count - 1, count)
    assert last[0][-3:] == list(generate_model.STEP_CODES) and last[0][-4] == 1


@pytest.mark.parametrize("count", [0, 256, 2.5, True])
def test_impossible_split_fails(count):
    with pytest.raises(ValueError):
        generate_model.split(count)


def test_pieces_share_the_cost_evenly():
    costs = [sum(generate_model.cost(hold) for hold in generate_model.sequence(piece, 4)[2]) for piece in range(4)]
    print(f"estimated points of 4 pieces: {costs}")
    assert max(costs) < 1.05 * min(costs)


def test_the_committed_deck_is_the_staircase_in_one_piece():
    assert (generate_model.HERE / "model_dac.sp").read_text() == generate_model.dac_deck()
    assert (generate_model.HERE / "model_string.sp").read_text() == generate_model.string_deck()


def test_a_piece_deck_drives_its_first_code_from_the_operating_point():
    piece = generate_model.split(4)[2]
    lead = piece[0] + 1
    deck = generate_model.dac_deck(2, 4)
    levels = {bit: "{vdd}" if lead >> bit & 1 else "0" for bit in range(8)}
    sources = [line for line in deck.splitlines() if line.startswith("vd") and line[2].isdigit()]
    assert len(sources) == 8
    for line in sources:
        assert line.split("pwl(")[1].replace(")", " ").split()[:2] == ["0", levels[int(line[2])]], line
    assert f"tran 5n {generate_model.microseconds(generate_model.stop_time(2, 4))} 0 100n" in deck


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, pieces", [(1, 1), (2, 2), (3, 2), (4, 3), (8, 7)])
def test_pieces_leave_one_run_to_the_blocks_from_three_runs_up(jobs, pieces):
    assert bench.pieces_for(jobs) == pieces


@pytest.mark.parametrize("environment, argv", [("eight", []), ("0", []), ("4", ["--pieces", "0"]),
                                               ("4", ["--pieces", "256"])])
def test_bench_refuses_impossible_runs_or_pieces(monkeypatch, environment, argv):
    monkeypatch.setenv("JOBS", environment)
    with pytest.raises(SystemExit) as stop:
        bench.main(argv)
    assert stop.value.code == 2


def test_buffer_files_in_the_decks_own_columns_are_read(tmp_path):
    # wrdata writes the sweep beside every vector: vin source, INP, vin source, VOUT
    source = np.linspace(0.0, 1.25, 251)
    np.savetxt(tmp_path / "model_buffer_dc.txt", np.column_stack([source, source, source, source + 0.5e-3]))
    frequency = np.logspace(3, 8, 201)
    closed = 1 / (1 + 1j * frequency / 2.5e6)
    np.savetxt(tmp_path / "model_buffer_ac.txt", np.column_stack([frequency, closed.real, closed.imag]))
    time = np.linspace(0, 10e-6, 10001)
    step = np.where(time < 5e-6, np.clip(0.3 + 2e6 * (time - 1e-6), 0.3, 0.9), np.clip(0.9 - 2e6 * (time - 6e-6), 0.3, 0.9))
    np.savetxt(tmp_path / "model_buffer_step.txt", np.column_stack([time, step]))
    buffer, curve, response = bench.read_buffer(tmp_path)
    print(f"offset {curve.offset_at() * 1e3:.4f} mV, bandwidth {response.bandwidth / 1e6:.4f} MHz")
    assert curve.offset_at() == pytest.approx(0.5e-3, abs=1e-12)
    assert buffer.offset == pytest.approx(0.5e-3, abs=1e-9)
    assert buffer.gain == pytest.approx(1.0, abs=1e-9)
    # no floor in the sweep leaves none in the equations, whatever the two numbers fitted
    assert buffer(source) == pytest.approx(source + 0.5e-3, abs=1e-7)
    assert response.bandwidth == pytest.approx(2.5e6, rel=5e-3)
