"""Drawn bias: sizes from its netlist, the mirror row's order, ports, cell names and origin"""

import pytest

from layout import bias, mos


@pytest.fixture(scope="module")
def drawn():
    return bias.draw()


def shapes(drawing, layer):
    return [polygon.bounding_box() for polygon in drawing.cell.polygons
            if (polygon.layer, polygon.datatype) == mos.LAYERS[layer]]


def test_every_port_labelled(drawn):
    print("bias: every port of the subcircuit is a label on metal in the top cell")
    drawing, _ = drawn
    labels = {label.text: label for label in drawing.cell.labels}
    assert sorted(labels) == sorted(["VDD", "VSS", "EN", "VBP", "VBPC", "ENB"])
    metal_text = [mos.LAYERS[f"{metal}.text"] for metal in mos.METALS]
    assert all((label.layer, label.texttype) in metal_text for label in labels.values())
    for label in labels.values():
        layer = next(name for name in mos.METALS if mos.LAYERS[f"{name}.text"] == (label.layer, label.texttype))
        assert any(polygon.contain(label.origin) for polygon in drawing.cell.polygons
                   if (polygon.layer, polygon.datatype) == mos.LAYERS[layer])


def test_cell_names_carry_the_block(drawn):
    print("bias: every cell name begins with the block's name, and the bounding box starts at the origin")
    drawing, _ = drawn
    assert all(cell.name.startswith("bias") for cell in drawing.library.cells)
    x0, y0, _, _ = drawing.bounds()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)


def test_mirror_single_unit_in_the_centre(drawn):
    print("bias: the 1 to 4 mirror is one row of five units, the single one in the centre")
    _, centres = drawn
    units = [centres[name] for name in bias.MIRROR]
    assert len({round(y, 6) for _, y in units}) == 1
    xs = [x for x, _ in units]
    assert xs == sorted(xs)
    single = centres["xmn1"][0]
    assert single == pytest.approx(sum(centres[name][0] for name in ("xmn2a", "xmn2b", "xmn2c", "xmn2d")) / 4)
    assert single == pytest.approx((xs[0] + xs[-1]) / 2)
    assert bias.MIRROR[len(bias.MIRROR) // 2] == "xmn1"


def test_pmos_mirror_evenly_spaced(drawn):
    print("bias: the three PMOS mirror devices sit at one pitch in one row")
    _, centres = drawn
    xs = [centres[first][0] for first, _ in bias.PMOS_MIRROR]
    assert len({round(centres[first][1], 6) for first, _ in bias.PMOS_MIRROR}) == 1
    assert xs[1] - xs[0] == pytest.approx(xs[2] - xs[1])


def test_resistor_units_add_up(drawn):
    print("bias: the resistor's straight units add up to the netlist's length")
    drawing, _ = drawn
    device = bias.devices()[bias.RESISTOR]
    bodies = shapes(drawing, "PolyRes")
    assert len(bodies) == bias.RESISTOR_UNITS
    lengths = [x1 - x0 for (x0, _), (x1, _) in bodies]
    widths = [y1 - y0 for (_, y0), (_, y1) in bodies]
    assert sum(lengths) == pytest.approx(device.l, rel=0.01)
    assert widths == pytest.approx([device.w] * len(bodies))


def test_sizes_from_the_netlist(tmp_path):
    print("bias: a start-up chain drawn 9 um long when the netlist says so, with no 10 um gate left")
    text = bias.NETLIST.read_text().replace("w=0.5u l=10u", "w=0.5u l=9u")
    path = tmp_path / "bias.spice"
    path.write_text(text)
    drawing, _ = bias.draw(path)
    poly_widths = {round(x1 - x0, 3) for (x0, _), (x1, _) in shapes(drawing, "GatPoly")}
    assert 9.0 in poly_widths and 10.0 not in poly_widths
    default, _ = bias.draw()
    assert 10.0 in {round(x1 - x0, 3) for (x0, _), (x1, _) in shapes(default, "GatPoly")}


def test_refuses_a_garbled_line(tmp_path):
    print("bias: a device line that cannot be read fails")
    text = bias.NETLIST.read_text().replace("xmn3 vnc vnc VSS VSS sg13_hv_nmos", "xmn3 vnc vnc VSS VSS sg13_hv_nmox")
    path = tmp_path / "bias.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        bias.draw(path)


def test_refuses_a_missing_device(tmp_path):
    print("bias: a netlist without one of the drawn devices fails")
    text = "\n".join(line for line in bias.NETLIST.read_text().splitlines() if not line.startswith("xmn2c "))
    path = tmp_path / "bias.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        bias.draw(path)
