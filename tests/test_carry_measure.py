"""Carry glitch measurement"""

import numpy as np
import pytest

from measure import carry
from measure.waveform import MeasureError

LSB = carry.LSB_V
LOW = 0.595
UP, DOWN = carry.EDGES
UP_END, STOP = carry.ENDS


def glitch(volts, time, edge, before, final, amplitude, top_ns, end_ns):
    """From the level before the edge to final + amplitude at top_ns, then a straight line back to final at end_ns."""
    after = time >= edge
    points = np.array([0.0, top_ns, end_ns, 1e6]) * 1e-9
    offsets = np.array([before - final, amplitude, 0.0, 0.0])
    volts[after] = final + np.interp(time[after] - edge, points, offsets)


def carry_wave(up, down, path=None):
    """One code up at the first edge and back at the second; up and down are (amplitude V, top ns, end ns)."""
    time = np.linspace(0, STOP, round(STOP / 0.5e-9) + 1)
    volts = np.full_like(time, LOW)
    glitch(volts, time, UP, LOW, LOW + LSB, *up)
    glitch(volts, time, DOWN, LOW + LSB, LOW, *down)
    if path is not None:
        np.savetxt(path, np.column_stack([time, volts]))
    return time, volts


def settle_ns(amplitude, top_ns, end_ns):
    """Crossing of the 2.3 mV band on a glitch's straight tail."""
    return end_ns - (end_ns - top_ns) * carry.TOLERANCE_V / abs(amplitude)


def segment_area(start, stop, width):
    """Net and absolute area of a straight segment from start to stop (V) over width (s)."""
    net = width * (start + stop) / 2
    if start * stop < 0:
        return net, width * (start**2 + stop**2) / (2 * (abs(start) + abs(stop)))
    return net, abs(net)


def glitch_area(before, amplitude, top_ns, end_ns):
    """Net and absolute area (V s) of one glitch of carry_wave, measured from its final level."""
    rise = segment_area(before, amplitude, top_ns * 1e-9)
    fall = segment_area(amplitude, 0.0, (end_ns - top_ns) * 1e-9)
    return rise[0] + fall[0], rise[1] + fall[1]


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def run(tmp_path, monkeypatch, capsys, up, down):
    carry_wave(up, down, path=tmp_path / "carry.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert carry.main([]) == 0
    return printed(capsys)


def test_known_glitches(tmp_path, monkeypatch, capsys):
    print("up +6 mV, down -10 mV")
    up, down = (6e-3, 20, 320), (-10e-3, 30, 430)
    figures = run(tmp_path, monkeypatch, capsys, up, down)
    assert figures["up_peak_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["down_peak_mv"] == pytest.approx(-10.0, abs=0.01)
    assert figures["up_overshoot_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["down_overshoot_mv"] == pytest.approx(-10.0, abs=0.01)
    assert figures["up_settle_us"] == pytest.approx(settle_ns(*up) / 1e3, abs=1e-3)
    assert figures["down_settle_us"] == pytest.approx(settle_ns(*down) / 1e3, abs=1e-3)
    assert figures["up_step_mv"] == pytest.approx(LSB * 1e3, abs=1e-3)
    assert figures["down_step_mv"] == pytest.approx(-LSB * 1e3, abs=1e-3)


def test_known_glitch_areas(tmp_path, monkeypatch, capsys):
    print("up +6 mV over 320 ns, down -10 mV over 430 ns, each from the level before its edge")
    up, down = (6e-3, 20, 320), (-10e-3, 30, 430)
    figures = run(tmp_path, monkeypatch, capsys, up, down)
    up_net, up_abs = glitch_area(-LSB, *up)
    down_net, down_abs = glitch_area(LSB, *down)
    print(f"expected up {up_net * 1e9:+.4f} / {up_abs * 1e9:.4f} nV s, down {down_net * 1e9:+.4f} / {down_abs * 1e9:.4f} nV s")
    assert up_net > 0 > down_net
    assert figures["up_area_nvs"] == pytest.approx(up_net * 1e9, rel=1e-3)
    assert figures["up_abs_area_nvs"] == pytest.approx(up_abs * 1e9, rel=1e-3)
    assert figures["down_area_nvs"] == pytest.approx(down_net * 1e9, rel=1e-3)
    assert figures["down_abs_area_nvs"] == pytest.approx(down_abs * 1e9, rel=1e-3)


def test_rectangular_pulse_area():
    print("+5 mV for 100 ns on a flat level: 0.5 nV s")
    time = np.linspace(0, 2e-6, 200001)
    volts = np.full_like(time, LOW)
    volts[(time >= 0.5e-6) & (time < 0.6e-6)] += 5e-3
    net, absolute = carry.glitch_area(time, volts, 0.4e-6, 1.9e-6)
    assert net == pytest.approx(0.5e-9, rel=1e-3)
    assert absolute == pytest.approx(0.5e-9, rel=1e-3)

    print("the same pulse negative: -0.5 nV s net, 0.5 nV s absolute")
    net, absolute = carry.glitch_area(time, 2 * LOW - volts, 0.4e-6, 1.9e-6)
    assert net == pytest.approx(-0.5e-9, rel=1e-3)
    assert absolute == pytest.approx(0.5e-9, rel=1e-3)


def test_doublet_cancels_in_the_net_area():
    print("triangle of +4 mV then of -4 mV, 200 ns each: 0 net, 0.8 nV s absolute")
    time = np.array([0, 1e-6, 1.1e-6, 1.2e-6, 1.3e-6, 1.4e-6, 3e-6])
    volts = LOW + np.array([0, 0, 4e-3, 0, -4e-3, 0, 0])
    net, absolute = carry.glitch_area(time, volts, 0.5e-6, 2.5e-6)
    assert net == pytest.approx(0.0, abs=1e-15)
    assert absolute == pytest.approx(0.8e-9, rel=1e-9)

    print("crossing between samples: +4 mV to -2 mV over 30 ns, back to 0 over 30 ns: 0 net, 80 mV ns absolute")
    time = np.array([0, 30e-9, 60e-9, 1e-6])
    volts = LOW + np.array([4e-3, -2e-3, 0, 0])
    net, absolute = carry.glitch_area(time, volts, 0.0, 1e-6)
    assert net == pytest.approx(0.0, abs=1e-15)
    # a trapezoid of the magnitude without the split gives 120 mV ns
    assert absolute == pytest.approx(80e-12, rel=1e-9)


def test_area_window_outside_the_run_fails():
    print("window past the end of the run")
    time, volts = carry_wave((6e-3, 20, 320), (-10e-3, 30, 430))
    with pytest.raises(MeasureError):
        carry.glitch_area(time, volts, DOWN, STOP + 1e-6)


def test_small_overshoot_leaves_the_step_as_peak():
    print("up glitch of +2 mV, smaller than the step")
    time, volts = carry_wave((2e-3, 20, 320), (-10e-3, 30, 430))
    assert carry.peak(time, volts, UP, UP_END) == pytest.approx(-LSB, abs=1e-5)
    assert carry.overshoot(time, volts, UP, UP_END) == pytest.approx(2e-3, abs=1e-5)
    # the step alone leaves the band where it crosses -2.3 mV on its way up
    crossing = 20e-9 * (LSB - carry.TOLERANCE_V) / (LSB + 2e-3)
    assert carry.measure_edges(time, volts)[0][2] == pytest.approx(crossing, abs=1e-10)


def test_glitch_against_the_step():
    print("up edge that dips below the old level first")
    time, volts = carry_wave((-LSB - 3e-3, 20, 320), (-10e-3, 30, 430))
    assert carry.peak(time, volts, UP, UP_END) == pytest.approx(-LSB - 3e-3, abs=1e-5)
    assert carry.overshoot(time, volts, UP, UP_END) == pytest.approx(-3e-3, abs=1e-5)


@pytest.mark.parametrize("order", ["up worse", "down worse"])
def test_worst_edge_in_both_orders(tmp_path, monkeypatch, capsys, order):
    print(order)
    small, large = (6e-3, 20, 220), (-10e-3, 30, 530)
    up, down = (large, small) if order == "up worse" else (small, large)
    up = (abs(up[0]), *up[1:])
    down = (-abs(down[0]), *down[1:])
    figures = run(tmp_path, monkeypatch, capsys, up, down)
    assert figures["peak_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(settle_ns(*large) / 1e3, abs=1e-3)
    # the larger net area keeps its sign
    areas = [glitch_area(-LSB, *up), glitch_area(LSB, *down)]
    worst = max(areas, key=lambda area: abs(area[0]))
    assert figures["area_nvs"] == pytest.approx(worst[0] * 1e9, rel=1e-3)
    assert figures["abs_area_nvs"] == pytest.approx(max(area[1] for area in areas) * 1e9, rel=1e-3)


def test_dead_output_fails(tmp_path, monkeypatch):
    print("flat output")
    time = np.linspace(0, STOP, 1001)
    np.savetxt(tmp_path / "carry.txt", np.column_stack([time, np.full_like(time, LOW)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert carry.main([]) == 1


def test_swapped_edges_fail(tmp_path, monkeypatch):
    print("down first, then up")
    time, volts = carry_wave((6e-3, 20, 320), (-10e-3, 30, 430))
    np.savetxt(tmp_path / "carry.txt", np.column_stack([time, 2 * LOW + LSB - volts]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert carry.main([]) == 1


def test_short_run_fails():
    print("run that ends before the second window")
    time, volts = carry_wave((6e-3, 20, 320), (-10e-3, 30, 430))
    keep = time < (DOWN + STOP) / 2
    with pytest.raises(MeasureError):
        carry.measure_edges(time[keep], volts[keep])


@pytest.mark.parametrize("text", [None, "", "1 2 3\n4 5 6\n", "0 0.6\n1e-6 nan\n", "time vout\n"])
def test_missing_or_garbled_file_fails(tmp_path, monkeypatch, text):
    print(f"file {text!r}")
    if text is not None:
        (tmp_path / "carry.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert carry.main([]) == 1


def test_no_run_folder_fails(monkeypatch):
    print("SIGNOFF_DIR unset")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert carry.main([]) == 1
