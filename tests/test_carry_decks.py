"""Carry decks and their record"""

import re

import pytest

from benches import generate_carry
from measure import carry as measure
from tools import carry

PWL = re.compile(r"^vd(\d) p\d 0 (?:pwl\((.*)\)|(\S+))$")


def level(text):
    return {"0": 0, "{vdd}": 1}[text]


def code_at(deck, time):
    """The code that the deck's pin sources set at a time (s), read off each source's PWL points."""
    code = 0
    for line in deck.splitlines():
        found = PWL.match(line)
        if not found:
            continue
        bit, points, constant = found.groups()
        if constant is not None:
            value = level(constant)
        else:
            fields = points.split()
            pairs = [(float(fields[index].rstrip("u")) * 1e-6, level(fields[index + 1]))
                     for index in range(0, len(fields), 2)]
            value = [value for moment, value in pairs if moment <= time][-1]
        code |= value << int(bit)
    return code


def test_committed_decks_are_current():
    print("carry: every committed deck equals what the generator types out")
    for low in generate_carry.PAIRS:
        assert generate_carry.path(low).read_text() == generate_carry.deck(low)


@pytest.mark.parametrize("low", generate_carry.PAIRS)
def test_each_deck_steps_one_code_up_and_back(low):
    deck = generate_carry.deck(low)
    first, second = measure.EDGES
    found = [code_at(deck, time) for time in (0.0, first - 1e-9, first + 5e-9, second - 1e-9, second + 5e-9,
                                               measure.ENDS[-1])]
    print(f"carry: deck {low} sets codes {found}")
    assert found == [low, low, low + 1, low + 1, low, low]
    assert sorted(int(PWL.match(line).group(1)) for line in deck.splitlines() if PWL.match(line)) == list(range(8))
    assert f"tran 0.5n {measure.ENDS[-1] * 1e6:g}u 0 1n" in deck


def test_the_top_level_appears_on_one_line():
    for low in generate_carry.PAIRS:
        lines = [line for line in generate_carry.deck(low).splitlines() if line.split()[-1:] == ["leyladder"]]
        assert lines == [generate_carry.DUT]


def test_make_target_lists_every_deck():
    text = (generate_carry.HERE.parent / "mk" / "carry.mk").read_text()
    listed = re.search(r"^CARRY_DECKS := \$\(foreach low,([\d ]+),", text, re.MULTILINE).group(1).split()
    assert [int(low) for low in listed] == list(generate_carry.PAIRS)


def edge(peak, overshoot, settle, area, absolute):
    return dict(zip(carry.PER_EDGE, (peak, overshoot, settle, area, absolute)))


@pytest.mark.parametrize("order", ["up worse", "down worse"])
def test_summary_takes_the_worst_of_corners_and_edges(order):
    small, large = edge(-4.8, 0.5, 0.02, -0.1, 0.2), edge(6.0, -2.3, 0.1, -0.3, 0.4)
    up, down = (large, small) if order == "up worse" else (small, large)
    results = {}
    for low in generate_carry.PAIRS:
        results["tt", low] = {"up": small, "down": small}
        results["ff_cold", low] = {"up": up, "down": down}
    worst = carry.worst(results, 127)
    where = "up" if order == "up worse" else "down"
    print(f"carry: {order}: {worst}")
    assert worst["peak_mv"] == (6.0, "ff_cold", where)
    assert worst["overshoot_mv"] == (-2.3, "ff_cold", where)
    assert worst["settle_us"] == (0.1, "ff_cold", where)
    assert worst["area_nvs"] == (-0.3, "ff_cold", where)
    assert worst["abs_area_nvs"] == (0.4, "ff_cold", where)


def test_figures_are_read_per_bench_and_corner():
    text = ("carry_7 tt: up_peak_mv=-4.8, up_overshoot_mv=0.1\n"
            "carry_71 tt: up_peak_mv=-9.9\n"
            "carry_7 ss_hot: up_peak_mv=-1.0\n")
    assert carry.figures(text, "carry_7", "tt") == {"up_peak_mv": "-4.8", "up_overshoot_mv": "0.1"}


def test_garbled_figure_fails():
    found = {f"{name}_{figure}": "1.0" for name in carry.EDGES for figure in carry.PER_EDGE}
    found["down_settle_us"] = "nan?"
    with pytest.raises(ValueError):
        carry.values(found)


def test_datasheet_without_its_markers_is_not_written(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("# Datasheet\n\nno markers\n")
    assert not carry.write_datasheet(path, ["table"])
    path.write_text(f"head\n{carry.BEGIN}\nold\n{carry.END}\ntail\n")
    assert carry.write_datasheet(path, ["new"])
    assert path.read_text() == f"head\n{carry.BEGIN}\nnew\n{carry.END}\ntail\n"


def test_committed_datasheet_holds_the_markers_once():
    text = (generate_carry.HERE.parent / "doc" / "datasheet.md").read_text()
    assert text.count(carry.BEGIN) == 1 and text.count(carry.END) == 1
