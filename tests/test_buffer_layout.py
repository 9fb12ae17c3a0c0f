"""Drawn buffer: ports, cell names, origin, matched units and sizes from its netlist"""

import collections

import pytest

from layout import buffer, mos

METAL_TEXT = {mos.LAYERS[name] for name in mos.LAYERS if name.endswith(".text")}


@pytest.fixture(scope="module")
def drawn():
    return buffer.draw()


def units(cell):
    """Tagged gate fingers by device, each as (width, length) of its GatPoly between the end caps."""
    found = collections.defaultdict(list)
    for polygon in cell.polygons:
        value = polygon.get_gds_property(buffer.UNIT_PROPERTY)
        if value:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found[value].append((round(y1 - y0 - 2 * mos.ENDCAP, 6), round(x1 - x0, 6)))
    return found


def edited(tmp_path, old, new):
    text = buffer.NETLIST.read_text()
    assert old in text
    path = tmp_path / "buffer.spice"
    path.write_text(text.replace(old, new))
    return path


def test_every_port_labelled(drawn):
    print("buffer: every port of the subcircuit is one label on metal in the top cell")
    top = drawn.drawing.library.top_level()
    assert len(top) == 1
    texts = [label.text for label in top[0].labels]
    assert sorted(texts) == sorted(buffer.PORTS)
    assert all((label.layer, label.texttype) in METAL_TEXT for label in top[0].labels)


def test_cell_names_carry_the_block(drawn):
    print("buffer: every cell name begins with the block's name")
    assert all(cell.name.startswith("buffer") for cell in drawn.drawing.library.cells)


def test_origin_at_the_corner(drawn):
    print("buffer: the bounding box starts at (0, 0) and keeps to a column about 60 um wide")
    (x0, y0), (x1, _) = drawn.drawing.cell.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-9)
    assert 58 < x1 < 64


def test_matched_units_are_the_netlist_devices(drawn):
    print("buffer: each pair and load finger names its device, at the device's own finger size")
    found = buffer.devices()
    tagged = units(drawn.drawing.cell)
    assert sorted(tagged) == sorted(buffer.MATCHED)
    for name, sizes in tagged.items():
        device = found[name]
        assert len(sizes) == device.ng
        assert all(size == pytest.approx((device.finger, device.l)) for size in sizes)


def test_load_length_follows_the_netlist(tmp_path):
    print("buffer: the output side of the load drawn at half length when the netlist says so")
    path = edited(tmp_path, "xmn2a out1_low mirror VSS VSS sg13_hv_nmos w=12u l=7u ng=2",
                  "xmn2a out1_low mirror VSS VSS sg13_hv_nmos w=12u l=3.5u ng=2")
    tagged = units(buffer.draw(buffer.devices(path)).drawing.cell)
    assert all(length == pytest.approx(3.5) for _, length in tagged["xmn2a"])
    assert all(length == pytest.approx(7.0) for _, length in tagged["xmn2b"] + tagged["xmn1a"])


def test_pair_size_follows_the_netlist(tmp_path):
    print("buffer: a longer pair in the netlist gives longer drawn gates and a wider block")
    text = buffer.NETLIST.read_text()
    path = tmp_path / "buffer.spice"
    path.write_text(text.replace("w=112u l=5.6u ng=8", "w=112u l=6u ng=8"))
    block = buffer.draw(buffer.devices(path))
    tagged = units(block.drawing.cell)
    assert all(length == pytest.approx(6.0) for _, length in tagged["xmp1"] + tagged["xmp2"])
    assert block.width == pytest.approx(buffer.draw().width + 10 * 0.4)


def test_garbled_line_fails(tmp_path):
    print("buffer: a device line that cannot be read fails")
    path = edited(tmp_path, "xmpt tail_s VBP VDD VDD sg13_hv_pmos w=18u", "xmpt tail_s VBP VDD VDD sg13_hv_pmos w=18x")
    with pytest.raises(mos.LayoutError):
        buffer.devices(path)


def test_missing_device_fails(tmp_path):
    print("buffer: a netlist without the hold capacitor fails")
    text = "\n".join(line for line in buffer.NETLIST.read_text().splitlines() if not line.startswith("xchold "))
    path = tmp_path / "buffer.spice"
    path.write_text(text)
    with pytest.raises(mos.LayoutError):
        buffer.devices(path)


def test_rewired_device_fails(tmp_path):
    print("buffer: a device on other nets than the drawing wires fails")
    path = edited(tmp_path, "xrz out1 zc VSS", "xrz mirror zc VSS")
    with pytest.raises(mos.LayoutError):
        buffer.devices(path)


def test_second_stage_must_be_whole_tail_units(tmp_path):
    print("buffer: a second-stage source that is no array of the tail's fingers fails")
    path = edited(tmp_path, "xmps out_s VBP VDD VDD sg13_hv_pmos w=168u l=2u ng=28",
                  "xmps out_s VBP VDD VDD sg13_hv_pmos w=165u l=2u ng=28")
    with pytest.raises(mos.LayoutError):
        buffer.devices(path)


def test_miller_return_on_one_named_net(drawn):
    print("buffer: the zero resistor returns to out1, the net named once in the script")
    assert buffer.MILLER_RETURN == "out1"
    riser = [shape for shape in drawn.router.shapes if shape[0] == "Metal3" and shape[1] == buffer.MILLER_RETURN
             and abs((shape[2] + shape[4]) / 2 - drawn.return_foot[0]) < 1e-6]
    assert riser
    top = max(shape[5] for shape in riser)
    assert top == pytest.approx(drawn.load_lines_a["out1"] + mos.WIRE / 2, abs=1e-3)


def test_unlike_pair_fails(tmp_path):
    print("buffer: a pair whose two devices differ cannot be crossed and fails")
    path = edited(tmp_path, "xmp2 out1 INP tail VDD sg13_hv_pmos w=112u l=5.6u ng=8",
                  "xmp2 out1 INP tail VDD sg13_hv_pmos w=112u l=6u ng=8")
    with pytest.raises(mos.LayoutError):
        buffer.devices(path)
