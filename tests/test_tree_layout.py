"""Drawn tree and drivers: ports, cell names, unit size and the drivers' sizes from their netlist"""

import re

import gdstk
import numpy as np
import pytest

from circuits import generate_tree
from layout import drivers, tree


@pytest.fixture(scope="module")
def drawn():
    layout = tree.plan()
    library = tree.draw(layout)
    return layout, library


def labels(cell):
    return {label.text: label for label in cell.labels}


def test_every_port_labelled(drawn):
    print("tree: every port of the schematic is a label on metal in the top cell")
    _, library = drawn
    top = library.top_level()[0]
    found = labels(top)
    ports = [f"T{tap}" for tap in range(256)] + [f"B{bit}{s}" for bit in range(8) for s in ("", "N")] + ["OUT", "VSS"]
    assert sorted(found) == sorted(ports)
    assert all(label.layer in (8, 10, 30) and label.texttype == 25 for label in top.labels)


def test_cell_names_carry_the_block(drawn):
    print("tree: every cell name begins with the block's name")
    _, library = drawn
    assert all(cell.name.startswith("tree") for cell in library.cells)


def test_units_are_the_netlist_switch(drawn):
    print("tree: one unit cell, as wide and long as the netlist's switch, 510 switches and a dummy at each row end")
    layout, library = drawn
    unit = next(cell for cell in library.cells if cell.name == "tree_unit")
    active = [p for p in unit.polygons if (p.layer, p.datatype) == tree.LAYERS["Activ"]]
    poly = [p for p in unit.polygons if (p.layer, p.datatype) == tree.LAYERS["GatPoly"]]
    (ax0, ay0), (ax1, ay1) = active[0].bounding_box()
    (px0, _), (px1, _) = poly[0].bounding_box()
    assert ay1 - ay0 == pytest.approx(generate_tree.SWITCH_W_UM)
    assert px1 - px0 == pytest.approx(generate_tree.SWITCH_L_UM)
    top = library.top_level()[0]
    rows = len({(block.name, pair.level) for block in (layout.left, layout.right) for pair in block.pairs})
    assert len(top.references) == 2 * generate_tree.TAPS - 2 + 2 * rows


def test_inputs_in_pairs_at_a_regular_pitch(drawn):
    print("tree: inputs of each column in pairs 1.66 um apart, pairs 2.17 um apart, each column a straight edge")
    layout, library = drawn
    top = library.top_level()[0]
    found = labels(top)
    for block in (layout.left, layout.right):
        names = sorted(block.inputs, key=block.inputs.get)
        points = np.array([found[name].origin for name in names])
        assert np.ptp(points[:, 0]) == pytest.approx(0, abs=1e-6)
        steps = np.round(np.abs(np.diff(points[:, 1])), 3)
        assert set(steps) == {round(tree.SHARED_PAIR, 3), round(tree.PAIR_PITCH - tree.SHARED_PAIR, 3)}


def test_groups_follow_the_array_rows():
    print("tree: each column holds the groups of eight taps that the array's rows hold, bottom row first")
    sides = tree.side_groups()
    assert sides["left"][:4] == [0, 3, 4, 7]
    assert sides["right"][:2] == [30, 29] and sides["right"][-1] == 1
    assert sorted(sides["left"] + sides["right"]) == list(range(32))


def test_drivers_sizes_from_the_netlist():
    print("drivers: every inverter device read from the netlist's own lines")
    sizes = drivers.devices()
    assert len(sizes) == 32
    assert sizes[(0, True, "p")]["w"] == pytest.approx(3.0)
    assert sizes[(0, True, "n")]["l"] == pytest.approx(0.45)
    assert sizes[(7, False, "p")]["w"] == pytest.approx(1.5)


def test_drivers_refuse_a_garbled_line(tmp_path):
    print("drivers: a device line that cannot be read fails")
    text = drivers.NETLIST.read_text().replace("xp3n B3N D3 VDD VDD sg13_hv_pmos w=1.5u", "xp3n B3N D3 VDD VDD sg13_hv_pmos w=1.5")
    path = tmp_path / "drivers.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        drivers.devices(path)


def test_drivers_refuse_a_missing_device(tmp_path):
    print("drivers: a netlist without one inverter device fails")
    text = "\n".join(line for line in drivers.NETLIST.read_text().splitlines() if not line.startswith("xn5 "))
    path = tmp_path / "drivers.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        drivers.devices(path)


def test_drivers_outputs_meet_the_line_ends(drawn):
    print("drivers: each output's Metal2 reaches the tree's pin at the end of its gate line")
    layout, _ = drawn
    library = drivers.draw(layout.pins, drivers.devices())
    top = library.top_level()[0]
    found = labels(top)
    metal2 = [p for p in top.polygons if (p.layer, p.datatype) == tree.LAYERS["Metal2"]]
    for name, (x, y) in layout.pins.items():
        (wire,) = [p for p in metal2 if p.contain(found[name].origin)]
        assert wire.contain((x, y - 0.01))
        assert found[name].origin[0] == pytest.approx(x)
    assert all(re.fullmatch(r"drivers", cell.name) for cell in library.cells)
