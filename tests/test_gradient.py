"""Gradient script on known maps and placements"""

import importlib.util
import math
from pathlib import Path

import gdstk
import numpy as np
import pytest

from layout import gradient
from layout.gradient import LayoutError

CASES = Path(__file__).parent / "cases" / "gradient_layouts.py"
DRAWN = Path("build/gds/ladder.gds")
MAGNITUDE = 0.01
# far above the 1e-14 of rounding and far below any real residue
CANCELLED = 1e-9
CLEARLY = 1e-3


def load_cases():
    spec = importlib.util.spec_from_file_location("gradient_layouts", CASES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = load_cases()


@pytest.fixture
def centroid(tmp_path):
    return layouts.write(tmp_path / "centroid.gds", "centroid")


def coarse_linear(placement, axes="both"):
    return np.abs(gradient.string_inl(placement, "linear", MAGNITUDE, axes, "coarse")[32:256]).max()


# map values at the centre and the corners
@pytest.mark.parametrize("kind, centre, low, high, mixed", [
    ("linear", 0.5, 0.0, 1.0, 0.5),
    ("quadratic", 0.25, 0.0, 1.0, 0.5),
    ("central quadratic", 0.0, 1.0, 1.0, 1.0),
])
def test_map_known_values(kind, centre, low, high, mixed):
    print(f"gradient: {kind} map at the centre and the corners")
    u = np.array([0.5, 0.0, 1.0, 1.0, 0.0])
    v = np.array([0.5, 0.0, 1.0, 0.0, 1.0])
    values = gradient.gradient(kind, u, v, MAGNITUDE)
    expected = MAGNITUDE * np.array([centre, low, high, mixed, mixed])
    assert values == pytest.approx(expected, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("kind, at_right, at_top", [
    ("linear", 1.0, 0.0), ("quadratic", 1.0, 0.0), ("central quadratic", 1.0, 1.0),
])
def test_map_along_one_axis(kind, at_right, at_top):
    print(f"gradient: {kind} map along x, then along y")
    corners = (np.array([1.0, 0.0]), np.array([0.0, 1.0]))
    along_x = gradient.gradient(kind, *corners, MAGNITUDE, "x")
    along_y = gradient.gradient(kind, *corners, MAGNITUDE, "y")
    assert along_x == pytest.approx(MAGNITUDE * np.array([at_right, at_top]), abs=1e-15)
    assert along_y == pytest.approx(MAGNITUDE * np.array([at_top, at_right]), abs=1e-15)


def test_map_scales_with_magnitude():
    print("gradient: twice the magnitude gives twice the map")
    u, v = np.linspace(0, 1, 7), np.linspace(1, 0, 7)
    for kind in gradient.MAPS:
        assert gradient.gradient(kind, u, v, 2 * MAGNITUDE) == pytest.approx(2 * gradient.gradient(kind, u, v, MAGNITUDE))


def test_unknown_map_fails():
    print("gradient: an unknown map or axis fails")
    with pytest.raises(ValueError):
        gradient.gradient("cubic", 0.5, 0.5, MAGNITUDE)
    with pytest.raises(ValueError):
        gradient.gradient("linear", 0.5, 0.5, MAGNITUDE, "z")


# reference transform against gdstk's own
@pytest.mark.parametrize("quarter", range(4))
@pytest.mark.parametrize("reflect", [False, True])
def test_centre_follows_the_reference(quarter, reflect):
    print(f"gradient: body centre under rotation {90 * quarter} and reflection {reflect}")
    library = gdstk.Library()
    cell = layouts.unit_cell(library, "unit", (0.5, 20.06))
    reference = gdstk.Reference(cell, (13.0, -7.0), rotation=quarter * math.pi / 2, magnification=2.0,
                                x_reflection=reflect)
    (x0, y0), (x1, y1) = layouts.body_box(reference)
    centre = gradient.place(reference, [(0.25, 10.03)])[0]
    assert centre == pytest.approx([(x0 + x1) / 2, (y0 + y1) / 2], abs=1e-9)


# worst entry in both orders
@pytest.mark.parametrize("values, code, value", [
    ([0.1, -0.3, 0.2], 33, -0.3), ([-0.3, 0.1, 0.2], 32, -0.3), ([0.2, 0.1, -0.3], 34, -0.3),
    ([0.3, -0.1], 32, 0.3), ([-0.1, 0.3], 33, 0.3),
])
def test_worst_signed_in_both_orders(values, code, value):
    print(f"gradient: worst of {values}")
    assert gradient.worst_signed(values, 32) == (code, value)


def test_worst_signed_fails_on_empty_or_nan():
    print("gradient: empty or NaN values fail")
    for values in ([], [0.1, float("nan")]):
        with pytest.raises(ValueError):
            gradient.worst_signed(values, 32)


# placements with a known answer
def test_bodies_along_either_axis(centroid):
    print("gradient: fine bodies along y and coarse bodies along x read as width x length")
    placement = gradient.read_placement(centroid)
    assert {placement.bodies[name] for name in placement.names("rf")} == {layouts.FINE_BODY}
    assert {placement.bodies[name] for name in placement.names("rc")} == {layouts.COARSE_BODY}
    values = gradient.resistances(placement)
    assert values["rc3_2"] == pytest.approx(gradient.Unit(0.5, 5.0).resistance)
    assert values["rc3_2"] > 5 * values["rf3_2"]


def test_centroid_cancels_linear_coarse(centroid):
    placement = gradient.read_placement(centroid)
    for axes in gradient.AXES:
        worst = coarse_linear(placement, axes)
        print(f"gradient: centroid case, linear on the coarse units along {axes}: {worst:.2e} LSB")
        assert worst < CANCELLED


def test_plain_placement_keeps_linear_coarse(centroid):
    placement = gradient.read_placement(centroid)
    worst = coarse_linear(gradient.plain(placement))
    print(f"gradient: centroid case in plain rows, linear on the coarse units: {worst:.2e} LSB")
    assert worst > CLEARLY


def test_plain_placement_is_the_row_case(centroid, tmp_path):
    print("gradient: the plain placement of the centroid case is the row case")
    rows = gradient.read_placement(layouts.write(tmp_path / "rows.gds", "rows"))
    simple = gradient.plain(gradient.read_placement(centroid))
    for name in rows.centres:
        assert simple.centres[name] == pytest.approx(rows.centres[name], abs=1e-9)
    assert coarse_linear(rows) > CLEARLY


def test_nested_references_are_read(tmp_path):
    print("gradient: units one level down in a turned row cell")
    flat = gradient.read_placement(layouts.write(tmp_path / "flat.gds", "centroid"))
    nested = gradient.read_placement(layouts.write(tmp_path / "nested.gds", "centroid", nested=True))
    for name, (x, y) in flat.centres.items():
        assert nested.centres[name] == pytest.approx([40.0 - y, -12.0 + x], abs=1e-9)
    assert coarse_linear(nested) < CANCELLED


def test_fine_gradient_moves_the_row_case(tmp_path):
    print("gradient: a linear map on the fine rows bends the INL, twice the map twice the INL")
    rows = gradient.read_placement(layouts.write(tmp_path / "rows.gds", "rows"))
    once = gradient.string_inl(rows, "linear", MAGNITUDE, "y", "fine")
    twice = gradient.string_inl(rows, "linear", 2 * MAGNITUDE, "y", "fine")
    assert np.abs(once[32:256]).max() > CLEARLY
    assert np.abs(twice[32:256]).max() == pytest.approx(2 * np.abs(once[32:256]).max(), rel=0.02)


def test_table_and_command(centroid, capsys):
    assert gradient.main([str(centroid)]) == 0
    output = capsys.readouterr().out
    assert "| linear | coarse |" in output and "| central quadratic | all |" in output


# the drawn array
def test_drawn_array_cancels_linear_coarse():
    assert DRAWN.is_file(), f"{DRAWN} is missing: make layout writes it"
    placement = gradient.read_placement(DRAWN)
    for axes in gradient.AXES:
        worst = coarse_linear(placement, axes)
        print(f"gradient: drawn array, linear on the coarse units along {axes}: {worst:.2e} LSB")
        assert worst < CANCELLED


def test_drawn_array_in_plain_rows_does_not():
    assert DRAWN.is_file(), f"{DRAWN} is missing: make layout writes it"
    worst = coarse_linear(gradient.plain(gradient.read_placement(DRAWN)))
    print(f"gradient: drawn units in plain rows, linear on the coarse units: {worst:.2e} LSB")
    assert worst > CLEARLY


# missing or garbled layouts
def edited(tmp_path, edit, top="ladder"):
    entries = edit(layouts.sites("centroid"))
    return layouts.write(tmp_path / "edited.gds", top=top, entries=entries)


def test_missing_file_fails(tmp_path):
    print("gradient: no such file")
    with pytest.raises(LayoutError, match="no such file"):
        gradient.read_placement(tmp_path / "absent.gds")
    assert gradient.main([str(tmp_path / "absent.gds")]) == 1


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58garbage"])
def test_not_a_gds_fails(tmp_path, content):
    print(f"gradient: file of {len(content)} bytes that is no GDS")
    path = tmp_path / "text.gds"
    path.write_bytes(content)
    with pytest.raises(LayoutError):
        gradient.read_placement(path)


def test_wrong_top_cell_fails(tmp_path):
    print("gradient: no top cell ladder")
    with pytest.raises(LayoutError, match="no cell ladder"):
        gradient.read_placement(edited(tmp_path, lambda entries: entries, top="array"))


def test_missing_unit_fails(tmp_path):
    print("gradient: rf3_7 left out")
    with pytest.raises(LayoutError, match="rf3_7"):
        gradient.read_placement(edited(tmp_path, lambda entries: [e for e in entries if e[0] != "rf3_7"]))


def test_unit_named_twice_fails(tmp_path):
    print("gradient: rc2_1 named twice")
    with pytest.raises(LayoutError, match="rc2_1 is named twice"):
        gradient.read_placement(edited(tmp_path, lambda entries: entries + [("rc2_1", "coarse", (200.0, 0.0))]))


def test_dummy_named_twice_fails(tmp_path):
    print("gradient: dummy3 named twice")
    with pytest.raises(LayoutError, match="dummy3 is named twice"):
        gradient.read_placement(edited(tmp_path, lambda entries: entries + [("dummy3", "fine", (200.0, 0.0))]))


@pytest.mark.parametrize("name", ["rf16_0", "rc0_4", "rf3_x", "resistor", "rf01_2", "xrf0_0", "rf0_1 ", "dummy"])
def test_unparsed_property_fails(tmp_path, name):
    print(f"gradient: property {name!r}")
    with pytest.raises(LayoutError, match="property|outside"):
        gradient.read_placement(edited(tmp_path, lambda entries: entries + [(name, "fine", (200.0, 0.0))]))


def test_unit_without_heads_fails(tmp_path):
    print("gradient: a unit cell whose length axis can't be told")
    entries = lambda entries: [(n, "headless" if n == "rc5_1" else kind, c) for n, kind, c in entries]
    with pytest.raises(LayoutError, match="length"):
        gradient.read_placement(edited(tmp_path, entries))


def test_unit_without_body_fails(tmp_path):
    print("gradient: a unit cell with no PolyRes body")
    entries = lambda entries: [(n, "bare" if n == "rf5_5" else kind, c) for n, kind, c in entries]
    with pytest.raises(LayoutError, match="PolyRes"):
        gradient.read_placement(edited(tmp_path, entries))
