"""Settling measurement"""

import math

import numpy as np
import pytest

from measure import settling
from measure.waveform import MeasureError

STEP = 0.3


def exponential(tau_up, tau_down, low=0.3, high=0.6, path=None):
    """A step up at 1 us and down at 4 us, each a single-pole response."""
    time = np.linspace(0, 7e-6, 70001)
    volts = np.full_like(time, low)
    up = (time >= 1e-6) & (time < 4e-6)
    volts[up] = high - (high - low) * np.exp(-(time[up] - 1e-6) / tau_up)
    level = volts[up][-1]
    down = time >= 4e-6
    volts[down] = low + (level - low) * np.exp(-(time[down] - 4e-6) / tau_down)
    if path is not None:
        np.savetxt(path, np.column_stack([time, volts]))
    return time, volts


def expected(tau):
    return tau * math.log(STEP / settling.TOLERANCE_V)


def test_single_pole_rise():
    print("single pole, 100 ns")
    time, volts = exponential(100e-9, 100e-9)
    result = settling.settle_time(time, volts, 1e-6, 4e-6)
    assert result == pytest.approx(expected(100e-9), rel=0.01)


def test_falling_edge_and_factor_two():
    print("falling edge with twice the time constant")
    time, volts = exponential(100e-9, 200e-9)
    up = settling.settle_time(time, volts, 1e-6, 4e-6)
    down = settling.settle_time(time, volts, 4e-6, 7e-6)
    assert down == pytest.approx(expected(200e-9), rel=0.01)
    assert down / up == pytest.approx(2.0, rel=0.02)


def test_step_sign():
    time, volts = exponential(100e-9, 100e-9)
    assert settling.step_size(time, volts, 1e-6, 4e-6) == pytest.approx(STEP, abs=1e-4)
    assert settling.step_size(time, volts, 4e-6, 7e-6) == pytest.approx(-STEP, abs=1e-4)


@pytest.mark.parametrize("taus", [(100e-9, 250e-9), (250e-9, 100e-9)])
def test_slower_step_is_reported_in_both_orders(tmp_path, monkeypatch, capsys, taus):
    print(f"time constants {taus}")
    exponential(*taus, path=tmp_path / "settling.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = settling.main(["--edges", "1e-6", "4e-6", "--ends", "4e-6", "7e-6", "--steps", "0.3", "-0.3"])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(expected(max(taus)) * 1e6, rel=0.01)


def test_dead_output_gives_no_value(tmp_path, monkeypatch):
    time = np.linspace(0, 7e-6, 1001)
    np.savetxt(tmp_path / "settling.txt", np.column_stack([time, np.zeros_like(time)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling.main(["--edges", "1e-6", "4e-6", "--ends", "4e-6", "7e-6", "--steps", "0.3", "-0.3"]) == 1


def test_unsettled_output_fails():
    time, volts = exponential(2e-6, 2e-6)
    with pytest.raises(MeasureError):
        settling.settle_time(time, volts + 0.01 * np.sin(time * 1e8), 1e-6, 4e-6)


@pytest.mark.parametrize("text", [None, "", "1 2 3\n4 5 6\n", "0 0.3\n1e-6 nan\n", "time vout\n"])
def test_missing_or_garbled_file_fails(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "settling.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling.main(["--edges", "1e-6", "--ends", "4e-6", "--steps", "0.3"]) == 1
