"""Buffer loop bench and its measurement"""

import pathlib
import re

import numpy as np
import pytest

from circuits import generate_tree as tree
from measure import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
FREQUENCY = np.logspace(-1, 9, 401)


def two_pole(dc_gain, dominant, second):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / dominant) * (1 + s / second))


def expected_margin(dc_gain, dominant, second):
    """Unity crossing of the two-pole loop found by bisection on its magnitude."""
    low, high = dominant, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        s = 1j * middle
        if abs(dc_gain / ((1 + s / dominant) * (1 + s / second))) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / dominant) + np.arctan(low / second))


def write(path, values):
    np.savetxt(path, np.column_stack([FREQUENCY, values.real, values.imag]))


def write_levels(folder, second_poles):
    for level, second in zip(loop.LEVELS_MV, second_poles):
        write(folder / f"loop_{level}mv.txt", two_pole(1e4, 200.0, second))


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_deck_holds_the_three_levels():
    print("loop bench: input levels set and written")
    text = DECK.read_text()
    levels = [round(float(value) * 1e3) for value in re.findall(r"^alter vin dc=(\S+)$", text, re.MULTILINE)]
    written = [int(value) for value in re.findall(r"^wrdata loop_(\d+)mv\.txt ", text, re.MULTILINE)]
    assert levels == [150, 600, 1200]
    assert written == levels == loop.LEVELS_MV


def test_deck_opens_the_loop_at_inn():
    print("loop bench: probe between VOUT and INN, buffer's INN on the probe")
    text = DECK.read_text()
    assert re.search(r"^vinj VOUT INN dc 0 ac 1$", text, re.MULTILINE)
    assert re.search(r"^iinj 0 INN dc 0 ac 0$", text, re.MULTILINE)
    assert re.search(r"^xbuffer VDD 0 TREE_OUT INN VOUT VBP VBPC ENB buffer$", text, re.MULTILINE)
    assert re.search(r"^cload VOUT 0 10p$", text, re.MULTILINE)


def test_deck_feeds_the_input_through_the_tree_path():
    print("loop bench: the tree's levels of unit switches in series, gates at VDD")
    unit = f"w={tree.SWITCH_W_UM:g}u l={tree.SWITCH_L_UM:g}u ng=1"
    switches = re.findall(rf"^xs(\d) (\S+) VDD (\S+) 0 sg13_hv_nmos {unit}$", DECK.read_text(), re.MULTILINE)
    assert [int(index) for index, _, _ in switches] == list(range(tree.LEVELS))
    chain = [source for _, _, source in switches] + [switches[-1][1]]
    assert chain[0] == "T0" and chain[-1] == "TREE_OUT"
    assert all(drain == following for (_, drain, _), following in zip(switches, chain[1:]))


def test_known_margin(tmp_path, capsys):
    print("loop: two-pole loops, worst of the three levels")
    write_levels(tmp_path, [8e6, 8e6, 8e6])
    assert loop.main(["--folder", str(tmp_path)]) == 0
    assert float(printed(capsys)["pm_deg"]) == pytest.approx(expected_margin(1e4, 200.0, 8e6), abs=0.3)


@pytest.mark.parametrize("order", [(3e6, 5e6, 7e6), (7e6, 5e6, 3e6)])
def test_worst_level_in_both_orders(tmp_path, capsys, order):
    print(f"loop: second poles {order} at 0.15, 0.6 and 1.2 V")
    write_levels(tmp_path, order)
    assert loop.main(["--folder", str(tmp_path)]) == 0
    found = printed(capsys)
    narrow = expected_margin(1e4, 200.0, 3e6)
    assert expected_margin(1e4, 200.0, 7e6) - narrow > 10
    assert float(found["pm_deg"]) == pytest.approx(narrow, abs=0.3)
    assert float(found["pm150mv_deg"]) != pytest.approx(float(found["pm1200mv_deg"]), abs=5)


def test_no_unity_crossing_fails(tmp_path):
    print("loop: a trace still above unity at 1 GHz fails")
    write_levels(tmp_path, [8e6, 8e6, 8e6])
    write(tmp_path / "loop_600mv.txt", two_pole(1e12, 1e6, 1e12))
    assert loop.main(["--folder", str(tmp_path)]) == 1


def test_loop_below_unity_fails(tmp_path):
    print("loop: a trace below unity from the start fails")
    write_levels(tmp_path, [8e6, 8e6, 8e6])
    write(tmp_path / "loop_1200mv.txt", two_pole(0.5, 200.0, 8e6))
    assert loop.main(["--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [None, "", "1 2\n3 4\n", "1 1 0\n" * 20 + "2 nan 0\n"])
def test_missing_or_garbled_file_fails(tmp_path, text):
    write_levels(tmp_path, [8e6, 8e6, 8e6])
    (tmp_path / "loop_150mv.txt").unlink()
    if text is not None:
        (tmp_path / "loop_150mv.txt").write_text(text)
    assert loop.main(["--folder", str(tmp_path)]) == 1
