"""Latch-up and wide-metal spacing on small layouts"""

import importlib.util
import math
from pathlib import Path

import pytest

from layout import rules
from layout.rules import RuleError

CASES = Path(__file__).parent / "cases" / "rule_layouts.py"
DRAWN = Path("build/gds/ladder.gds")
# a scrap of Metal1 so that the spacing rules have a layer to read
SCRAP = [("Metal1", (-40.0, -40.0, -39.0, -39.0))]


def load_cases():
    spec = importlib.util.spec_from_file_location("rule_layouts", CASES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = load_cases()


def results(tmp_path, shapes, **options):
    _, found = rules.check(layouts.write(tmp_path / "case.gds", shapes, **options))
    return {result.rule: result for result in found}


def number(text):
    return float(text.split()[0])


def spot(text):
    return tuple(float(value) for value in text.strip("()").split(","))


# LU.b known distances
@pytest.mark.parametrize("gap, status", [(17.0, "pass"), (19.99, "pass"), (20.01, "fail"), (22.0, "fail")])
def test_tie_distance(tmp_path, gap, status):
    print(f"rules: N+ {gap} um from a tie")
    result = results(tmp_path, layouts.tie_distance(gap) + SCRAP)["LU.b"]
    assert number(result.worst) == pytest.approx(gap, abs=0.003)
    assert result.status == status
    assert result.violations == (status == "fail")


@pytest.mark.parametrize("gap, status", [(12.0, "pass"), (13.0, "pass"), (14.0, "fail")])
def test_tie_distance_is_euclidean(tmp_path, gap, status):
    distance = (gap + 1) * math.sqrt(2)
    print(f"rules: N+ corner {distance:.3f} um from a tie on the diagonal")
    result = results(tmp_path, layouts.diagonal(gap) + SCRAP)["LU.b"]
    assert number(result.worst) == pytest.approx(distance, abs=0.003)
    assert result.status == status


def test_every_part_of_a_long_area_counts(tmp_path):
    print("rules: N+ strip that touches 20 um of a tie but ends 30 um away")
    result = results(tmp_path, layouts.long_strip(30.0) + SCRAP)["LU.b"]
    assert number(result.worst) == pytest.approx(30.0, abs=0.003)
    assert spot(result.where)[0] == pytest.approx(30.0, abs=0.01)
    assert result.status == "fail"


@pytest.mark.parametrize("near_left", [True, False])
def test_worst_area_in_both_orders(tmp_path, near_left):
    print(f"rules: N+ areas 12 and 18 um from one tie, the nearer one {'left' if near_left else 'right'}")
    result = results(tmp_path, layouts.two_areas(12.0, 18.0, near_left) + SCRAP)["LU.b"]
    assert number(result.worst) == pytest.approx(18.0, abs=0.003)
    assert spot(result.where)[0] == pytest.approx(-18.0 if not near_left else 19.0, abs=0.01)
    assert result.status == "pass"


@pytest.mark.parametrize("near_left", [True, False])
def test_one_far_area_fails_in_both_orders(tmp_path, near_left):
    print(f"rules: N+ areas 12 and 25 um from one tie, the nearer one {'left' if near_left else 'right'}")
    result = results(tmp_path, layouts.two_areas(12.0, 25.0, near_left) + SCRAP)["LU.b"]
    assert number(result.worst) == pytest.approx(25.0, abs=0.003)
    assert result.violations == 1 and result.status == "fail"


def test_nested_shapes_are_read(tmp_path):
    print("rules: the same far N+ one level down")
    result = results(tmp_path, layouts.tie_distance(22.0) + SCRAP, nested=True)["LU.b"]
    assert result.status == "fail"


# LU.b layer derivation
def test_nplus_in_a_well_is_not_checked(tmp_path):
    print("rules: N+ inside NWell is a well tap, not an N+ area outside a well")
    shapes = layouts.tie_distance(30.0) + [("NWell", (-1.0, -1.0, 3.0, 3.0))] + SCRAP
    result = results(tmp_path, shapes)["LU.b"]
    assert result.worst == "no N+ area" and result.status == "pass"


def test_nplus_under_pwell_block_is_not_checked(tmp_path):
    print("rules: N+ under PWell.block")
    shapes = layouts.tie_distance(30.0) + [("PWell.block", (-1.0, -1.0, 3.0, 3.0))] + SCRAP
    assert results(tmp_path, shapes)["LU.b"].status == "pass"


def test_tie_in_a_well_is_no_tie(tmp_path):
    print("rules: a pSD tap inside NWell does not tie the substrate")
    shapes = layouts.tie_distance(5.0) + [("NWell", (4.0, -1.0, 7.0, 3.0))] + SCRAP
    result = results(tmp_path, shapes)["LU.b"]
    assert result.worst == "no tie" and result.status == "fail"


def test_nsd_block_makes_no_nplus(tmp_path):
    print("rules: Activ under nSD.block is not N+")
    shapes = layouts.tie_distance(30.0) + [("nSD.block", (-1.0, -1.0, 3.0, 3.0))] + SCRAP
    assert results(tmp_path, shapes)["LU.b"].worst == "no N+ area"


def test_no_nplus_passes_and_says_so(tmp_path):
    print("rules: a drawing with no Activ at all")
    result = results(tmp_path, SCRAP)["LU.b"]
    assert result.worst == "no N+ area" and result.status == "pass"
    assert any("no N+ area" in note for note in result.notes)


def test_nplus_without_any_tie_fails(tmp_path):
    print("rules: N+ drawn, pSD missing")
    result = results(tmp_path, layouts.nplus(0, 0, 2, 2) + SCRAP)["LU.b"]
    assert result.status == "fail" and result.worst == "no tie"
    assert any("pSD not drawn" in note for note in result.notes)


# wide-line spacing, one known pair a class
@pytest.mark.parametrize("layer, rule, width, gap, status", [
    ("Metal1", "M1.e", 1.0, 0.21, "fail"), ("Metal1", "M1.e", 1.0, 0.22, "pass"),
    ("Metal1", "M1.e", 0.31, 0.2, "fail"), ("Metal1", "M1.e", 0.3, 0.2, "pass"),
    *((f"Metal{n}", f"M{n}.e", width, gap, status) for n in range(2, 6) for width, gap, status in (
        (1.0, 0.23, "fail"), (1.0, 0.24, "pass"), (0.4, 0.23, "fail"), (0.39, 0.23, "pass"))),
])
def test_wide_line_space(tmp_path, layer, rule, width, gap, status):
    print(f"rules: {rule}, line {width} um wide, {gap} um from a narrow one over 5 um")
    result = results(tmp_path, layouts.pair(layer, width, gap, 5.0))[rule]
    assert result.status == status
    if width > {"Metal1": 0.3}.get(layer, 0.39):
        assert number(result.worst) == pytest.approx(gap, abs=1e-6)
        assert spot(result.where)[0] == pytest.approx(width + gap / 2, abs=1e-6)


@pytest.mark.parametrize("layer, rule, width, gap, status", [
    ("Metal1", "M1.e", 0.31, 0.21, "fail"), ("Metal1", "M1.e", 0.31, 0.22, "pass"),
    *((f"Metal{n}", f"M{n}.e", 0.4, gap, status) for n in range(2, 6) for gap, status in ((0.23, "fail"), (0.24, "pass"))),
])
def test_two_wide_lines(tmp_path, layer, rule, width, gap, status):
    print(f"rules: {rule}, two lines {width} um wide, {gap} um apart over 5 um")
    result = results(tmp_path, layouts.wide_lines(layer, width, gap, 5.0))[rule]
    assert number(result.worst) == pytest.approx(gap, abs=1e-6)
    assert result.status == status


@pytest.mark.parametrize("rule, layer, run, status", [
    ("M1.e", "Metal1", 1.0, "pass"), ("M1.e", "Metal1", 1.01, "fail"), ("M1.e", "Metal1", 0.8, "pass"),
    ("M3.e", "Metal3", 1.0, "pass"), ("M3.e", "Metal3", 1.01, "fail"),
])
def test_run_must_exceed_the_limit(tmp_path, rule, layer, run, status):
    print(f"rules: {rule} over a run of {run} um")
    result = results(tmp_path, layouts.pair(layer, 1.0, 0.2, run))[rule]
    assert result.status == status


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f")] + [(f"Metal{n}", f"M{n}.f") for n in range(2, 6)])
@pytest.mark.parametrize("width, gap, run, status", [
    (12.0, 0.5, 12.0, "fail"), (12.0, 0.6, 12.0, "pass"), (12.0, 0.5, 10.0, "pass"), (10.0, 0.5, 12.0, "pass"),
])
def test_very_wide_line_space(tmp_path, layer, rule, width, gap, run, status):
    print(f"rules: {rule}, lines {width} um wide, {gap} um apart over {run} um")
    result = results(tmp_path, layouts.wide_lines(layer, width, gap, run))[rule]
    assert result.status == status


@pytest.mark.parametrize("width, gap, run, status", [
    (6.0, 4.9, 60.0, "fail"), (6.0, 5.0, 60.0, "pass"), (6.0, 4.9, 50.0, "pass"), (5.0, 4.9, 60.0, "pass"),
])
def test_top_metal_space(tmp_path, width, gap, run, status):
    print(f"rules: TM2.bR, lines {width} um wide, {gap} um apart over {run} um")
    result = results(tmp_path, layouts.wide_lines("TopMetal2", width, gap, run))["TM2.bR"]
    assert result.status == status
    if status == "fail":
        assert number(result.worst) == pytest.approx(gap, abs=1e-6)


def test_top_metal_inductor_is_left_out(tmp_path):
    print("rules: TM2.bR with both lines under IND")
    shapes = layouts.wide_lines("TopMetal2", 6.0, 4.9, 60.0) + [("IND", (-1.0, -1.0, 18.0, 61.0))]
    assert results(tmp_path, shapes)["TM2.bR"].status == "pass"


@pytest.mark.parametrize("left, right", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_space_in_both_orders(tmp_path, left, right):
    print(f"rules: M2.e neighbours {left} um left and {right} um right of a wide line")
    result = results(tmp_path, layouts.neighbours("Metal2", 1.0, left, right, 5.0))["M2.e"]
    assert number(result.worst) == pytest.approx(0.2, abs=1e-6)
    assert spot(result.where)[0] == pytest.approx(-0.1 if left < right else 1.1, abs=1e-6)
    assert result.violations == 1 and result.status == "fail"


def test_notch_counts(tmp_path):
    print("rules: M1.e notch between a wide line and its own narrow arm")
    shapes = layouts.pair("Metal1", 1.0, 0.2, 5.0) + [("Metal1", (1.0, 6.8, 1.2, 7.0))]
    result = results(tmp_path, shapes)["M1.e"]
    assert result.status == "fail"


def test_other_layers_do_not_mix(tmp_path):
    print("rules: a wide Metal1 line beside a narrow Metal2 line")
    shapes = [("Metal1", (0.0, 0.0, 1.0, 9.0)), ("Metal2", (1.1, 2.0, 1.3, 7.0))]
    found = results(tmp_path, shapes)
    assert found["M1.e"].status == "pass" and found["M2.e"].status == "pass"


# the command
def test_command_exit_codes(tmp_path, capsys):
    print("rules: exit 0 on a clean layout, 1 on a violation")
    clean = layouts.write(tmp_path / "clean.gds", layouts.tie_distance(5.0) + layouts.pair("Metal1", 1.0, 0.5, 5.0))
    dirty = layouts.write(tmp_path / "dirty.gds", layouts.tie_distance(5.0) + layouts.pair("Metal1", 1.0, 0.2, 5.0))
    assert rules.main([str(clean)]) == 0
    assert "| LU.b |" in capsys.readouterr().out
    assert rules.main([str(dirty)]) == 1


# missing or garbled input
def test_missing_file_fails(tmp_path):
    print("rules: no such file")
    with pytest.raises(RuleError, match="no such file"):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58garbage"])
def test_not_a_gds_fails(tmp_path, content):
    print(f"rules: {len(content)} bytes that are no GDS")
    path = tmp_path / "text.gds"
    path.write_bytes(content)
    with pytest.raises(RuleError):
        rules.check(path)


def test_wrong_top_cell_fails(tmp_path):
    print("rules: no top cell ladder")
    with pytest.raises(RuleError, match="no cell ladder"):
        rules.check(layouts.write(tmp_path / "other.gds", SCRAP, top="array"))


def test_no_metal_fails(tmp_path):
    print("rules: a drawing with no metal layer at all")
    with pytest.raises(RuleError, match="none of Metal1"):
        rules.check(layouts.write(tmp_path / "bare.gds", layouts.tie_distance(5.0)))


# the drawn array
def test_drawn_array_passes():
    assert DRAWN.is_file(), f"{DRAWN} is missing: make layout writes it"
    assert rules.main([str(DRAWN)]) == 0
