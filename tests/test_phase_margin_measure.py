"""Phase margin measurement"""

import numpy as np
import pytest

from measure import phase_margin
from measure.waveform import MeasureError

FREQUENCY = np.logspace(1, 9, 321)


def two_pole(dc_gain, dominant, second, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / dominant) * (1 + s / second))


def expected_margin(dc_gain, dominant, second):
    """Unity crossing of the two-pole loop found by bisection on its magnitude."""
    low, high = dominant, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(dc_gain, dominant, second, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / dominant) + np.arctan(low / second)), low


def write(path, loop, frequency=FREQUENCY):
    np.savetxt(path, np.column_stack([frequency, loop.real, loop.imag]))


def test_two_pole_loop():
    print("phase margin: two-pole loop, 80 dB, second pole at 3.5 times the crossing")
    loop = two_pole(1e4, 200.0, 7e6)
    degrees, hertz = phase_margin.margin(FREQUENCY, loop)
    want, crossing = expected_margin(1e4, 200.0, 7e6)
    assert degrees == pytest.approx(want, abs=0.3)
    assert hertz == pytest.approx(crossing, rel=0.02)


def test_second_pole_halved_loses_margin():
    print("phase margin: second pole at half the frequency")
    wide, _ = phase_margin.margin(FREQUENCY, two_pole(1e4, 200.0, 8e6))
    narrow, _ = phase_margin.margin(FREQUENCY, two_pole(1e4, 200.0, 4e6))
    assert wide - narrow > 10
    assert narrow == pytest.approx(expected_margin(1e4, 200.0, 4e6)[0], abs=0.3)


def test_leading_phase_counts_to_plus_180():
    print("phase margin: loop whose phase leads by 150 degrees at its 1 MHz crossing")
    magnitude = np.abs(1e4 / (1 + 1j * FREQUENCY / 100.0))
    ramp = np.clip((np.log10(FREQUENCY) - 2) / 3, 0, 1)
    loop = magnitude * np.exp(1j * np.radians(150) * ramp)
    degrees, hertz = phase_margin.margin(FREQUENCY, loop)
    assert hertz == pytest.approx(1e6, rel=0.02)
    assert degrees == pytest.approx(30, abs=0.2)


def test_phase_past_minus_180_is_negative():
    print("phase margin: three poles, phase at the crossing past -180 degrees")
    s = 1j * FREQUENCY
    loop = 1e4 / ((1 + s / 200.0) * (1 + s / 2e5) ** 2)
    degrees, hertz = phase_margin.margin(FREQUENCY, loop)
    want = 180 - np.degrees(np.arctan(hertz / 200.0) + 2 * np.arctan(hertz / 2e5))
    assert degrees == pytest.approx(want, abs=0.5)
    assert degrees < -30


def test_reversed_probe_fails():
    print("phase margin: probe reversed, loop starts at 180 degrees")
    with pytest.raises(MeasureError):
        phase_margin.margin(FREQUENCY, -two_pole(1e4, 200.0, 7e6))


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError):
        phase_margin.margin(FREQUENCY, two_pole(0.5, 200.0, 7e6))


def test_loop_never_crossing_fails():
    with pytest.raises(MeasureError):
        phase_margin.margin(FREQUENCY, two_pole(1e12, 1e6, 1e12))


@pytest.mark.parametrize("order", [(7e6, 3e6), (3e6, 7e6)])
def test_worst_code_in_both_orders(tmp_path, capsys, order):
    print(f"phase margin: second poles {order} at codes 32 and 255")
    write(tmp_path / "loop_32.txt", two_pole(1e4, 200.0, order[0]))
    write(tmp_path / "loop_128.txt", two_pole(1e4, 200.0, 5e6))
    write(tmp_path / "loop_255.txt", two_pole(1e4, 200.0, order[1]))
    assert phase_margin.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(expected_margin(1e4, 200.0, 3e6)[0], abs=0.3)


@pytest.mark.parametrize("text", [None, "", "1 2\n3 4\n", "1 1 0\n" * 20 + "2 nan 0\n", "frequency real imag\n"])
def test_missing_or_garbled_file_fails(tmp_path, text):
    write(tmp_path / "loop_32.txt", two_pole(1e4, 200.0, 7e6))
    write(tmp_path / "loop_128.txt", two_pole(1e4, 200.0, 7e6))
    if text is not None:
        (tmp_path / "loop_255.txt").write_text(text)
    assert phase_margin.main(["--folder", str(tmp_path)]) == 1
