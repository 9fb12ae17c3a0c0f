"""Whole-DAC model and model bench tests"""

import math

import numpy as np
import pytest

from benches import generate_model
from measure.waveform import MeasureError
from model import bench
from model.dac import CODES, BufferCurve, Dac, Dynamics, ModelError, Tree, linearity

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
    inl, dnl = linearity(model.vout())
    assert np.abs(inl).max() < 1e-9 and np.abs(dnl).max() < 1e-9


def test_gain_is_read_off_the_table_and_leaves_no_inl():
    model = dac(buffer=follower(offset=-2e-3, gain=0.99))
    gain = model.buffer.gain(0.15, 1.2)
    print(f"gain {gain:.6f}, offset at 0.6 V {model.buffer.offset() * 1e3:.4f} mV")
    assert gain == pytest.approx(0.99, abs=1e-9)
    assert model.buffer.offset() == pytest.approx(-2e-3 - 0.006, abs=1e-9)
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


# bench plumbing
def test_command_deck_takes_the_corner_netlist_in_place_of_leaf_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/circuits/buffer.spice\n.include $ROOT/circuits/leyladder.spice\n"
                    ".param vdd=3.3 vref=1.2\nvdd VDD 0 {vdd}\n.end\n")
    text = bench.command_deck(deck, "/run/header.spice", "/run/cells.spice")
    print(text)
    assert text.splitlines() == ["title", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".include $ROOT/circuits/leyladder.spice", "vdd VDD 0 {vdd}", ".end"]


def test_staircase_is_read_at_the_end_of_each_window(tmp_path):
    codes, starts, holds = generate_model.sequence()
    ends = [start + hold for start, hold in zip(starts, holds)]
    time, vout, tree = [0.0], [0.0], [0.0]
    for code, start, end in zip(codes, starts, ends):
        level = code * LSB + (1e-6 if code == 77 else 0.0)
        time += [start + 1e-9, end]
        vout += [level + 1e-3, level + 1e-3]
        tree += [level, level]
    data = np.column_stack([time, vout, time, tree])
    np.savetxt(tmp_path / "model_dac.txt", data)
    level, tree_out, drift, settle = bench.read_dac(tmp_path)
    print(f"code 77 {level[77] * 1e3:.6f} mV, offset {(level[128] - tree_out[128]) * 1e3:.4f} mV, drift {drift:g}")
    assert level == pytest.approx(equal_string() + 1e-3 + np.where(np.arange(CODES) == 77, 1e-6, 0), abs=1e-12)
    assert level[128] - tree_out[128] == pytest.approx(1e-3, abs=1e-12)
    assert drift == pytest.approx(0.0, abs=1e-12)
    assert max(settle) < 3e-9


def test_staircase_cut_short_fails(tmp_path):
    np.savetxt(tmp_path / "model_dac.txt", np.column_stack([[0, 1e-6], [0, 0], [0, 1e-6], [0, 0]]))
    with pytest.raises(MeasureError, match="stops at"):
        bench.read_dac(tmp_path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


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
    curve, response = bench.read_buffer(tmp_path)
    print(f"offset {curve.offset() * 1e3:.4f} mV, bandwidth {response.bandwidth / 1e6:.4f} MHz")
    assert curve.offset() == pytest.approx(0.5e-3, abs=1e-12)
    assert response.bandwidth == pytest.approx(2.5e6, rel=5e-3)
