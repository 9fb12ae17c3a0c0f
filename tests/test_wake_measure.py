"""Wake and power-down measurement"""

import numpy as np
import pytest

from measure import startup, wake
from measure.waveform import MeasureError

VREF = 1.2
FALL_EDGE = 2e-6
RISE_EDGE = 22e-6
STOP = 62e-6
STEP = 10e-9


def enable(time, high=3.3):
    return np.where((time < FALL_EDGE) | (time >= RISE_EDGE), high, 0.0)


def trace(code=255, fall_tau=0.5e-6, wake_tau=0.4e-6, delay=0.3e-6, level=None, kick=None):
    """VOUT at its level, a single-pole fall from EN's falling edge, then a delayed rise after EN rises.

    With a kick, VOUT jumps that far above its level instead and decays back with the rise's time constant.
    """
    time = np.arange(0, STOP, STEP)
    level = code * VREF / 256 if level is None else level
    volts = np.full_like(time, level)
    falling = (time >= FALL_EDGE) & (time < RISE_EDGE)
    volts[falling] = level * np.exp(-(time[falling] - FALL_EDGE) / fall_tau)
    start = RISE_EDGE + delay
    volts[(time >= RISE_EDGE) & (time < start)] = 0.0
    rising = time >= start
    since = time[rising] - start
    if kick is None:
        volts[rising] = level * (1 - np.exp(-since / wake_tau))
    else:
        volts[rising] = level + kick * np.exp(-since / wake_tau)
    return time, volts


def write(folder, name, time, volts, high=3.3):
    np.savetxt(folder / wake.CASES[name][0], np.column_stack([time, volts, time, enable(time, high)]))


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_single_pole_wake_and_fall():
    print("wake: single poles of 0.4 us after a 0.3 us delay, and 0.5 us down")
    time, volts = trace()
    found = wake.measure_case(time, volts, enable(time), 255 * VREF / 256)
    level = 255 * VREF / 256
    assert found["wake"] == pytest.approx(0.3e-6 + 0.4e-6 * np.log(level / startup.TOLERANCE_V), rel=0.01)
    assert found["fall"] == pytest.approx(0.5e-6 * np.log(level / wake.OFF_V), rel=0.01)
    assert found["final"] == pytest.approx(level, abs=1e-6)
    assert found["peak"] == pytest.approx(level, abs=1e-6)


def test_time_constants_doubled():
    fast = wake.measure_case(*trace()[:2], enable(trace()[0]), 255 * VREF / 256)
    time, volts = trace(fall_tau=1e-6, wake_tau=0.8e-6, delay=0.6e-6)
    slow = wake.measure_case(time, volts, enable(time), 255 * VREF / 256)
    assert slow["wake"] / fast["wake"] == pytest.approx(2.0, rel=0.02)
    assert slow["fall"] / fast["fall"] == pytest.approx(2.0, rel=0.02)


def test_peak_after_the_edge():
    print("wake: a 150 mV kick above the level")
    time, volts = trace(kick=0.15)
    found = wake.measure_case(time, volts, enable(time), 255 * VREF / 256)
    assert found["peak"] == pytest.approx(255 * VREF / 256 + 0.15, abs=1e-6)
    assert found["wake"] == pytest.approx(0.3e-6 + 0.4e-6 * np.log(0.15 / startup.TOLERANCE_V), rel=0.01)


def test_flat_trace_at_zero_gives_no_figure(tmp_path, capsys):
    print("wake: a DAC that never wakes, VOUT flat at 0 V, prints no wake time")
    time = np.arange(0, STOP, STEP)
    for name in wake.CASES:
        write(tmp_path, name, time, np.zeros_like(time))
    assert wake.main(["--folder", str(tmp_path), "--vref", str(VREF)]) == 0
    figures = printed(capsys)
    assert not [name for name in figures if name.startswith("wake")]
    assert float(figures["fall_us"]) == 0.0
    assert float(figures["level_mv"]) == pytest.approx(255 * VREF / 256 * 1e3, rel=1e-5)


def test_dead_output_near_the_floor_gives_no_figure():
    print("wake: VOUT stuck at 80 mV, as with the start-up path removed")
    time = np.arange(0, STOP, STEP)
    found = wake.measure_case(time, np.full_like(time, 0.08), enable(time), 32 * VREF / 256)
    assert found["wake"] is None
    assert found["fall"] is None


def test_wrong_level_gives_no_figure():
    time, volts = trace(code=32, level=32 * VREF / 256 + 0.01)
    found = wake.measure_case(time, volts, enable(time), 32 * VREF / 256)
    assert found["wake"] is None
    assert found["level"] == pytest.approx(0.01, rel=1e-6)


def test_level_of_a_woken_dac():
    print("wake: a DAC that wakes to its level gives a level error near zero")
    time, volts = trace(code=32)
    assert wake.measure_case(time, volts, enable(time), 32 * VREF / 256)["level"] < 1e-6


def test_output_left_high_gives_no_fall():
    print("wake: VOUT falls with 10 us, still above 10 mV when EN rises")
    time, volts = trace(fall_tau=10e-6)
    assert wake.measure_case(time, volts, enable(time), 255 * VREF / 256)["fall"] is None


@pytest.mark.parametrize("order", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_slowest_case_in_both_orders(tmp_path, capsys, order):
    print(f"wake: delays {order} at codes 32 and 255")
    time, volts = trace(code=32, delay=order[0])
    write(tmp_path, "code32", time, volts)
    time, volts = trace(code=255, delay=order[1])
    write(tmp_path, "code255", time, volts)
    write(tmp_path, "en3v0", time, volts, high=3.0)
    assert wake.main(["--folder", str(tmp_path), "--vref", str(VREF)]) == 0
    figures = printed(capsys)
    expected = [delay + 0.4e-6 * np.log(code * VREF / 256 / startup.TOLERANCE_V) for code, delay in zip((32, 255), order)]
    assert float(figures["wake_us"]) == pytest.approx(max(expected) * 1e6, rel=0.01)
    assert float(figures["fall_us"]) == pytest.approx(0.5 * np.log(255 * VREF / 256 / wake.OFF_V), rel=0.01)
    assert float(figures["level_mv"]) < 1e-3


def test_enable_that_never_falls_fails():
    time, volts = trace()
    with pytest.raises(MeasureError):
        wake.measure_case(time, volts, np.full_like(time, 3.3), 255 * VREF / 256)


@pytest.mark.parametrize("text", [None, "", "1 2 3\n", "0 0 0 3.3\n1e-6 nan 1e-6 3.3\n", "time vout time en\n"])
def test_missing_or_garbled_file_fails(tmp_path, text):
    time, volts = trace()
    write(tmp_path, "code32", time, volts)
    write(tmp_path, "code255", time, volts)
    if text is not None:
        (tmp_path / wake.CASES["en3v0"][0]).write_text(text)
    assert wake.main(["--folder", str(tmp_path), "--vref", str(VREF)]) == 1
