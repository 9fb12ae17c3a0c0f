"""Datasheet table tests"""

import pytest

from tools import datasheet

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_extremes_and_the_tt_median_in_either_order(tmp_path, order):
    lines = ["inl,tt sample 1,0.05,LSB,schematic", "inl,tt sample 2,0.07,LSB,schematic",
             "inl,tt sample 3,0.06,LSB,schematic", "inl,ff_cold sample 4,0.09,LSB,schematic",
             "inl,ss_hot sample 2,0.03,LSB,schematic"][::order]
    values = datasheet.read_values(write(tmp_path / "values.csv", lines))
    least, least_at, typical, greatest, greatest_at, unit = datasheet.summary(values["inl"])
    print(f"min {least} at {least_at}, typ {typical}, max {greatest} at {greatest_at}")
    assert (least, least_at) == (0.03, "ss_hot sample 2")
    assert (greatest, greatest_at) == (0.09, "ff_cold sample 4")
    assert typical == pytest.approx(0.06)
    assert unit == "LSB"


def test_row_without_a_typical_value_fails(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", ["settle,ss_hot,0.4,us,schematic"]))
    with pytest.raises(datasheet.DatasheetError, match="no value at tt"):
        datasheet.summary(values["settle"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="reads 'n/a'"):
        datasheet.read_values(write(tmp_path / "values.csv", ["settle,tt,n/a,us,schematic"]))


def test_row_missing_from_the_run_fails(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", ["settle,tt,0.4,us,schematic"]))
    specs = {row: {"name": row, "max": 1.0, "figure": "function.error"} for row, _, _ in datasheet.ROWS}
    config = {"bench": [{"name": "function", "deck": "benches/function.sp"}]}
    with pytest.raises(datasheet.DatasheetError, match="no value for row inl"):
        datasheet.table(values, specs, config)


def test_table_is_written_between_its_markers_only(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.rewrite(document, "new")
    print(document.read_text())
    assert document.read_text() == f"before\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.rewrite(document, "new")


def bench_config(tmp_path, deck_text, drawn=("ladder",)):
    (tmp_path / "bench.sp").write_text(deck_text)
    # a top level that holds the array one level down
    (tmp_path / "circuits").mkdir(exist_ok=True)
    (tmp_path / "circuits" / "leyladder.spice").write_text(
        ".subckt leyladder VDD VSS D0 VOUT\nxladder VREFH VSS T1\n+ T2 VSS ladder\nxtree T0 OUT tree\nxdrivers D0 B0 drivers\n.ends\n")
    cells = [{"name": name, "layout": f"build/gds/{name}.gds"} for name in drawn]
    return {"library": {"schematic": "circuits/{cell}.spice", "cells": ["ladder", "tree", "drivers", "buffer"]},
            "cell": cells,
            "bench": [{"name": "b", "deck": "bench.sp"},
                      {"name": "m", "command": "python3 -m model.bench", "cell": ["ladder", "buffer"]},
                      {"name": "d", "command": "python3 -m tools.dc_bench bench.sp measure.linearity",
                       "cell": ["ladder", "tree", "buffer"]}]}


@pytest.mark.parametrize("deck_text, drawn, expected", [
    # the instance's subcircuit stands on a continuation line
    ("* bench\nxl VREFH 0 T1\n+ T2 VSS ladder\nxb VDD 0 IN OUT buffer\n.end\n", ("ladder",), "transistors, array extracted"),
    ("* bench\nxt VDD 0 D0 VOUT leyladder\n.end\n", ("ladder",), "transistors, array extracted"),
    ("* bench\nxb VDD 0 IN OUT buffer\n* xl VREFH 0 T1 ladder\n.end\n", ("ladder",), "transistors, schematic"),
    ("* bench\nxl VREFH 0 T1\n+ T2 VSS ladder\n.end\n", (), "transistors, schematic"),
    # drawn blocks named in the library's order, whatever order the configuration lists them in
    ("* bench\nxt VDD 0 D0 VOUT leyladder\n.end\n", ("drivers", "tree", "ladder"),
     "transistors, array, tree and drivers extracted"),
    ("* bench\nxl VREFH 0 T1\n+ T2 VSS ladder\nxb VDD 0 IN OUT buffer\n.end\n", ("tree", "ladder"),
     "transistors, array extracted"),
    ("* bench\nxd D0 B0 drivers\nxt T0 OUT tree\n.end\n", ("ladder", "tree"), "transistors, tree extracted"),
])
def test_source_says_whether_the_drawn_array_is_in_the_bench(tmp_path, deck_text, drawn, expected):
    config = bench_config(tmp_path, deck_text, drawn)
    found = datasheet.source({"name": "r", "figure": "b.value"}, config, tmp_path)
    print(f"{found!r} against {expected!r}")
    assert found == expected


def test_source_of_a_command_bench_names_the_model(tmp_path):
    config = bench_config(tmp_path, "* bench\n.end\n")
    assert datasheet.source({"name": "r", "figure": "m.error_mv"}, config, tmp_path) == \
        "model against transistors, array extracted"


def test_source_of_a_command_bench_without_the_model(tmp_path):
    config = bench_config(tmp_path, "* bench\n.end\n", ("ladder", "tree"))
    assert datasheet.source({"name": "r", "figure": "d.inl_lsb"}, config, tmp_path) == \
        "transistors, array and tree extracted"


def test_source_of_an_unknown_bench_fails(tmp_path):
    config = bench_config(tmp_path, "* bench\n.end\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.source({"name": "r", "figure": "nobench.value"}, config, tmp_path)
