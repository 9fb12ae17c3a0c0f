"""Start-up measurement"""

import numpy as np
import pytest

from measure import startup
from measure.waveform import MeasureError

VREF = 1.2
LEVEL = startup.CODE * VREF / 256


def rise(ramp_end, tau, stop, level=LEVEL, delay=0.0, step=10e-9):
    """VOUT at 0 V until the ramp's end plus a delay, then a single-pole rise to the level."""
    time = np.arange(0, stop, step)
    start = ramp_end + delay
    volts = np.where(time < start, 0.0, level * (1 - np.exp(-(time - start) / tau)))
    return time, volts


def expected(tau, delay=0.0, level=LEVEL):
    return delay + tau * np.log(level / startup.TOLERANCE_V)


def write(folder, name, time, volts):
    np.savetxt(folder / startup.RAMPS[name][0], np.column_stack([time, volts]))


def test_single_pole_start():
    print("start-up: single pole of 1 us after a 2 us delay")
    time, volts = rise(1e-6, 1e-6, 41e-6, delay=2e-6)
    seconds, final = startup.ready_time(time, volts, 1e-6, LEVEL)
    assert seconds == pytest.approx(expected(1e-6, 2e-6), rel=0.01)
    assert final == pytest.approx(LEVEL, abs=1e-6)


def test_time_constant_doubled():
    fast, _ = startup.ready_time(*rise(1e-6, 1e-6, 41e-6), 1e-6, LEVEL)
    slow, _ = startup.ready_time(*rise(1e-6, 2e-6, 41e-6), 1e-6, LEVEL)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_falling_start_from_above():
    print("start-up: output overshoots to VDD and falls back")
    time = np.arange(0, 41e-6, 10e-9)
    volts = np.where(time < 1e-6, 3.3, LEVEL + (3.3 - LEVEL) * np.exp(-(time - 1e-6) / 1e-6))
    seconds, _ = startup.ready_time(time, volts, 1e-6, LEVEL)
    assert seconds == pytest.approx(1e-6 * np.log((3.3 - LEVEL) / startup.TOLERANCE_V), rel=0.01)


def test_dead_bias_fails():
    print("start-up: a dead output at 0 V is no valid level")
    time = np.arange(0, 41e-6, 10e-9)
    with pytest.raises(MeasureError):
        startup.ready_time(time, np.zeros_like(time), 1e-6, LEVEL)


def test_wrong_level_fails():
    with pytest.raises(MeasureError):
        startup.ready_time(*rise(1e-6, 1e-6, 41e-6, level=LEVEL + 0.01), 1e-6, LEVEL)


def test_output_still_moving_fails():
    with pytest.raises(MeasureError):
        startup.ready_time(*rise(1e-6, 30e-6, 41e-6), 1e-6, LEVEL * (1 - np.exp(-40 / 30)))


@pytest.mark.parametrize("delays", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_slower_ramp_in_both_orders(tmp_path, capsys, delays):
    print(f"start-up: delays {delays} after the fast and the slow ramp")
    write(tmp_path, "1us", *rise(1e-6, 0.5e-6, 41e-6, delay=delays[0]))
    write(tmp_path, "100us", *rise(100e-6, 0.5e-6, 140e-6, delay=delays[1], step=50e-9))
    assert startup.main(["--folder", str(tmp_path), "--vref", str(VREF)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ready_us"]) == pytest.approx(expected(0.5e-6, max(delays)) * 1e6, rel=0.02)


@pytest.mark.parametrize("text", [None, "", "1 2 3\n", "0 0\n1e-6 nan\n", "time vout\n"])
def test_missing_or_garbled_file_fails(tmp_path, text):
    write(tmp_path, "1us", *rise(1e-6, 0.5e-6, 41e-6))
    if text is not None:
        (tmp_path / startup.RAMPS["100us"][0]).write_text(text)
    assert startup.main(["--folder", str(tmp_path), "--vref", str(VREF)]) == 1
