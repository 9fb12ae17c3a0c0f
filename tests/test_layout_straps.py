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
    metals = ("Metal2", "Metal3", "Metal4", "Metal5")
    vias = ("Via1", "Via2", "Via3", "Via4")
    assert figures["typical"] == {"Metal1": 0.110, **{name: 0.088 for name in metals}, **{name: 9.0 for name in vias}}
    assert figures["high"] == {"Metal1": 0.135, **{name: 0.103 for name in metals}, **{name: 20.0 for name in vias}}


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


def test_stack_resistance_known_answers(figures):
    print("straps: stacks of 100 um, 0.5 um wide, on one, two and four metals")
    path = [(0, 0), (0, 100)]
    single = ladder.Stack(("Metal2",), path, 0.5, 1)
    assert ladder.stack_resistance(single, figures["typical"]) == pytest.approx(17.6)

    # Metal2 alone in parallel with a Via2 cut, Metal3 and a Via2 cut
    double = ladder.Stack(("Metal2", "Metal3"), path, 0.5, 1)
    assert ladder.stack_resistance(double, figures["typical"]) == pytest.approx(17.6 * 35.6 / (17.6 + 35.6))

    # with next to no via resistance, four metals in parallel
    ideal = ladder.Stack(("Metal2", "Metal3", "Metal4", "Metal5"), path, 0.5, 10 ** 9)
    assert ladder.stack_resistance(ideal, figures["typical"]) == pytest.approx(17.6 / 4, rel=1e-6)
    four = ladder.Stack(("Metal2", "Metal3", "Metal4", "Metal5"), path, 0.5, 4)
    assert 17.6 / 4 < ladder.stack_resistance(four, figures["typical"]) < ladder.stack_resistance(double, figures["typical"])


def test_stack_faults_fail(figures):
    print("straps: stacks on metals that are not adjacent or have no figure")
    with pytest.raises(ValueError):
        ladder.stack_resistance(ladder.Stack(("Metal2", "Metal4"), [(0, 0), (0, 10)], 0.5, 4), figures["typical"])
    with pytest.raises(KeyError):
        ladder.stack_resistance(ladder.Stack(("TopMetal1",), [(0, 0), (0, 10)], 2.0, 4), figures["typical"])
    with pytest.raises(ValueError):
        ladder.stack_resistance(ladder.Stack(("Metal2",), [(0, 0), (0, 10)], 0.5, 0), figures["typical"])


def test_via_columns_that_do_not_fit_fail():
    print("straps: via columns too wide for their leg, and cuts that do not fill the columns")
    assert len([shape for shape in ladder.column("Via1", (0, 0), 8, 2, 0.7) if shape[0] == "Via1"]) == 8
    with pytest.raises(ValueError):
        ladder.column("Via1", (0, 0), 8, 2, 0.5)
    with pytest.raises(ValueError):
        ladder.column("Via2", (0, 0), 7, 2, 0.7)


@pytest.mark.parametrize("extra", [40.0, -40.0])
def test_planted_strap_is_seen(drawn, figures, extra):
    print(f"straps: one fine string's turn moved by {extra} um")
    planted = copy.deepcopy(drawn)
    stack = planted.routes["fine7"].stacks[0]
    for point in (1, 2):
        stack.path[point] = (stack.path[point][0], stack.path[point][1] + extra)
    values, spread = ladder.resistances(planted, figures["typical"], "fine")
    assert spread > BAR

    # the extra length of both legs, between four metals in parallel and Metal2 alone
    squares = 2 * abs(extra) / ladder.FINE_LEG[0]
    assert squares * 0.088 / 4 < spread < squares * 0.088
    before = ladder.stack_resistance(drawn.routes["fine7"].stacks[0], figures["typical"])
    assert spread == pytest.approx(abs(ladder.stack_resistance(stack, figures["typical"]) - before), rel=1e-9)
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
    route = ladder.Route("probe", [ladder.Wire("TopMetal2", (0, 0), (1, 0), 5.0)])
    with pytest.raises(KeyError):
        ladder.series_resistance(route, figures["typical"])


def test_middle_tap_splits_the_crossover(drawn, figures):
    print("straps: crossover metal either side of every middle tap")
    taps = {route.tap.name for route in drawn.routes.values() if route.tap}
    assert taps == {f"T{16 * k + 8}" for k in range(CHOSEN.sections)}
    for k in range(CHOSEN.sections):
        left, right = ladder.tap_split(drawn.routes[f"fine{k}"], figures["typical"])
        assert left == pytest.approx(right, abs=1e-9)

        # 0.05 LSB of DNL is 12.9 ohm in one step of a 258 ohm fine unit
        assert left < 12.0
        left, right = ladder.tap_split(drawn.routes[f"fine{k}"], figures["high"])
        assert abs(left - right) < 1.0


def test_planted_tap_off_the_middle_is_seen(drawn, figures):
    print("straps: a middle tap moved to the turn")
    planted = copy.deepcopy(drawn)
    planted.routes["fine0"].tap.share = 0.5
    left, right = ladder.tap_split(planted.routes["fine0"], figures["typical"])
    assert abs(left - right) > 1.0
    with pytest.raises(ValueError):
        ladder.tap_split(planted.routes["coarse0"], figures["typical"])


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


def test_every_port_is_labelled_once(library):
    print("straps: port labels in the top cell")
    top = next(cell for cell in library.top_level() if cell.name == "ladder")
    found = {}
    for label in top.labels:
        found.setdefault(label.text, []).append((label.layer, label.texttype))
    ports = {"VREFH", "VREFL", "VSS"} | {f"T{n}" for n in range(1, 256)}
    assert set(found) == ports
    for name, layers in found.items():
        assert len(layers) == 1, name
        middle = name.startswith("T") and int(name[1:]) % 16 == 8
        assert layers[0] == ((10, 25) if middle else (8, 25)), name


def test_middle_taps_lie_on_their_legs(library, drawn):
    print("straps: each middle tap on the centre line of its own crossover, on Metal2")
    top = next(cell for cell in library.top_level() if cell.name == "ladder")
    metal2 = [p for p in top.polygons if (p.layer, p.datatype) == (10, 0)]
    for route in drawn.routes.values():
        if route.tap is None:
            continue
        label = next(item for item in top.labels if item.text == route.tap.name)
        inside = [p for p in metal2 if gdstk.inside([label.origin], p)[0]]
        assert inside, route.tap.name
        x, y = label.origin
        path = route.tap.stack.path
        on = [min(a[0], b[0]) - 0.003 <= x <= max(a[0], b[0]) + 0.003 and
              min(a[1], b[1]) - 0.003 <= y <= max(a[1], b[1]) + 0.003 for a, b in zip(path, path[1:])]
        assert any(on), route.tap.name


def test_via_columns_follow_the_rules(library):
    print("straps: via cut size, space and count")
    top = next(cell for cell in library.top_level() if cell.name == "ladder")
    counts = {}
    for layer in (19, 29, 49, 66):
        cuts = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (layer, 0)]
        counts[layer] = len(cuts)
        for (x0, y0), (x1, y1) in cuts:
            assert (x1 - x0, y1 - y0) == pytest.approx((0.19, 0.19), abs=1e-6)

        # space between every pair of cuts of one level, the larger of the x and y gaps
        lows = np.array([low for low, _ in cuts])
        gaps = np.abs(lows[:, None, :] - lows[None, :, :]).max(axis=2) - 0.19
        np.fill_diagonal(gaps, np.inf)
        assert gaps.min() >= 0.22 - 1e-6, f"layer {layer}: cuts {gaps.min():.3f} um apart"
    fine_ends = 2 * CHOSEN.sections * 8
    assert counts == {19: fine_ends + 2 * CHOSEN.sections * 2, 29: fine_ends, 49: fine_ends, 66: fine_ends}


def test_script_refuses_a_wide_spread(drawn, monkeypatch, tmp_path, capsys):
    print("straps: the script with a long strap planted in coarse resistor 3")
    planted = copy.deepcopy(drawn)
    planted.routes["coarse3"].wires.append(ladder.Wire("Metal1", (0, 0), (20, 0), 0.5))
    monkeypatch.setattr(ladder, "plan", lambda: planted)
    target = tmp_path / "ladder.gds"
    monkeypatch.setattr("sys.argv", ["ladder", "--output", str(target)])
    assert ladder.main() == 1
    assert "coarse typical" in capsys.readouterr().out
    assert not target.exists()
