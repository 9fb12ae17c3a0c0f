"""Series metal and placement of the drawn array"""

import copy

import gdstk
import numpy as np
import pytest

from layout import ladder
from model.allocation import CHOSEN

BAR = 2.0


@pytest.fixture(scope="module")
def drawn():
    return ladder.plan()


@pytest.fixture(scope="module")
def figures():
    return {"typical": ladder.typical_resistance(), "high": ladder.high_resistance()}


def test_kit_figures_are_read(figures):
    print("straps: kit sheet and via resistance")
    assert figures["typical"] == {"Metal1": 0.110, "Metal2": 0.088, "Via1": 9.0}
    assert figures["high"] == {"Metal1": 0.135, "Metal2": 0.103, "Via1": 20.0}


@pytest.mark.parametrize("corner", ["typical", "high"])
def test_drawn_fine_strings_agree(drawn, figures, corner):
    print(f"straps: drawn fine strings at the {corner} corner")
    values, spread = ladder.resistances(drawn, figures[corner], "fine")
    assert len(values) == CHOSEN.sections
    assert spread < BAR
    assert min(values.values()) > 10.0


def test_strap_resistance_known_answer(figures):
    print("straps: 100 um of 0.5 um Metal2 and two Via1 cuts")
    route = ladder.Route("probe", [ladder.Wire("Metal2", (0, 0), (0, 100), 0.5)], [ladder.Via((0, 0), 2)])
    assert ladder.series_resistance(route, figures["typical"]) == pytest.approx(0.088 * 200 + 4.5)


@pytest.mark.parametrize("extra", [30.0, -30.0])
def test_planted_strap_is_seen(drawn, figures, extra):
    print(f"straps: one fine string's turn moved by {extra} um")
    planted = copy.deepcopy(drawn)
    route = planted.routes["fine7"]
    legs = [wire for wire in route.wires if wire.layer == "Metal2" and wire.start[0] == wire.end[0]]
    for wire in legs:
        wire.end = (wire.end[0], wire.end[1] + extra)
    values, spread = ladder.resistances(planted, figures["typical"], "fine")
    assert spread > BAR
    assert spread == pytest.approx(2 * abs(extra) / ladder.LEG_WIDTH * 0.088, rel=1e-9)
    picked = max(values, key=values.get) if extra > 0 else min(values, key=values.get)
    assert picked == "fine7"


def test_planted_long_strap_in_one_half(drawn, figures):
    print("straps: a long Metal1 strap planted in fine string 12")
    planted = copy.deepcopy(drawn)
    planted.routes["fine12"].wires.append(ladder.Wire("Metal1", (0, 0), (20, 0), 0.5))
    _, spread = ladder.resistances(planted, figures["high"], "fine")
    assert spread == pytest.approx(0.135 * 40, rel=1e-9)


def test_missing_kit_table_fails(tmp_path):
    print("straps: missing and garbled kit tables")
    with pytest.raises(FileNotFoundError):
        ladder.typical_resistance(tmp_path / "absent.itf")
    garbled = tmp_path / "garbled.itf"
    garbled.write_text("CONDUCTOR Metal1 { THICKNESS=0.42 }\n")
    with pytest.raises(ValueError):
        ladder.typical_resistance(garbled)
    with pytest.raises(ValueError):
        ladder.high_resistance(garbled)


def test_unknown_layer_fails(figures):
    print("straps: a wire on a layer with no sheet resistance")
    route = ladder.Route("probe", [ladder.Wire("Metal3", (0, 0), (1, 0), 0.5)])
    with pytest.raises(KeyError):
        ladder.series_resistance(route, figures["typical"])


def test_empty_plan_fails(drawn, figures):
    print("straps: a plan with no fine routes")
    empty = copy.deepcopy(drawn)
    empty.routes = {}
    with pytest.raises(ValueError):
        ladder.resistances(empty, figures["typical"], "fine")


# the written GDS
@pytest.fixture(scope="module")
def library(drawn, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "ladder.gds"
    ladder.draw(drawn).write_gds(path)
    return gdstk.read_gds(path)


def centres(library):
    """Body centre of every named unit, from the PolyRes of its cell."""
    top = next(cell for cell in library.top_level() if cell.name == "ladder")
    found = {}
    for reference in top.references:
        name = reference.get_gds_property(1)
        if name is None:
            continue
        # GDS pads odd-length strings with a NUL, which gdstk keeps
        name = name.rstrip("\x00")
        body = [p for p in reference.cell.polygons if p.layer == 128]
        assert len(body) == 1
        (x0, y0), (x1, y1) = body[0].bounding_box()
        found[name] = (np.array([(x0 + x1) / 2, (y0 + y1) / 2]) + np.array(reference.origin),
                       (x1 - x0, y1 - y0))
    return found


def test_every_unit_is_named_and_sized(library):
    print("straps: unit names and sizes in the GDS")
    units = centres(library)
    fine = [name for name in units if name.startswith("rf")]
    coarse = [name for name in units if name.startswith("rc")]
    assert len(fine) == CHOSEN.sections * CHOSEN.units
    assert len(coarse) == CHOSEN.sections * CHOSEN.coarse_units
    assert any(name.startswith("dummy") for name in units)
    for name in fine:
        assert units[name][1] == pytest.approx((CHOSEN.fine.length, CHOSEN.fine.width), abs=1e-6)
    for name in coarse:
        assert units[name][1] == pytest.approx((CHOSEN.coarse.length, CHOSEN.coarse.width), abs=1e-6)


def test_every_string_and_coarse_resistor_is_centred(library):
    print("straps: centroid of each fine string and each coarse resistor")
    units = centres(library)
    for k in range(CHOSEN.sections):
        for prefix, count in (("rf", CHOSEN.units), ("rc", CHOSEN.coarse_units)):
            points = np.array([units[f"{prefix}{k}_{j}"][0] for j in range(count)])
            assert np.abs(points.mean(axis=0)).max() < 1e-6, f"{prefix}{k} off centre"
