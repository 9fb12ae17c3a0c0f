"""Bench decks under signoff, and DC decks on the netlist without its capacitors"""

import pathlib

import pytest

from benches import generate_model
from tools import dc_bench, spice

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
NETLIST = """* cells
.subckt tree T0 T1 OUT VSS
X0 OUT T0 VSS VSS sg13_hv_nmos w=1u l=0.45u
C0 T0 T1 0.52f
c1 OUT VSS 1.1f
C2 T1
+ OUT 0.3f
R0 T1 OUT 12.5
Cdummy_label T0 VSS 2f
.ends
"""


def test_deck_takes_the_corner_netlist_in_place_of_leaf_cells():
    text = spice.signoff_deck("title\n.include $ROOT/circuits/buffer.spice\n.include $ROOT/circuits/leyladder.spice\n"
                              ".param vdd=3.3 vref=1.2\nvdd VDD 0 {vdd}\n.end\n", "/run/header.spice",
                              "/run/cells.spice")
    print(text)
    assert text.splitlines() == ["title", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".include $ROOT/circuits/leyladder.spice", "vdd VDD 0 {vdd}", ".end"]


def test_empty_deck_fails():
    with pytest.raises(spice.SimulationError, match="empty"):
        spice.signoff_deck("", "/run/header.spice", "/run/cells.spice")


def test_every_capacitor_and_its_continuation_leaves():
    text, removed = spice.without_capacitors(NETLIST)
    print(text)
    assert removed == 4
    assert text.splitlines() == ["* cells", ".subckt tree T0 T1 OUT VSS", "X0 OUT T0 VSS VSS sg13_hv_nmos w=1u l=0.45u",
                                 "R0 T1 OUT 12.5", ".ends"]


def test_continuation_of_a_kept_line_stays():
    text, removed = spice.without_capacitors("X1 A B\n+ C sub\nC1 A B 1f\n+ m=1\nR1 A B 1k\n")
    assert removed == 1
    assert text == "X1 A B\n+ C sub\nR1 A B 1k\n"


@pytest.mark.parametrize("line", ["tran 5n 1u", ".tran 1n 10n", "ac dec 40 10 1g", "  noise v(out) vin dec 10 1 1g",
                                  "pz in 0 out 0 vol pz", ".sp dec 10 1 1g"])
def test_a_deck_with_another_analysis_is_refused(line):
    with pytest.raises(spice.SimulationError, match="needs its capacitors"):
        spice.require_dc(f"title\n.control\noptran 1 1 1 0 1u 0\n{line}\n.endc\n.end\n")


def test_dc_sweeps_and_operating_points_pass():
    spice.require_dc("title\n* tran and ac in a comment\nvinj OUT IN dc 0 ac 1\n.control\noptran 1 1 1 0 1u 0\n"
                     "alter vinj acmag=1\nop\ndc vcode 32.25 255.25 0.5\n.endc\n.end\n")


@pytest.mark.parametrize("name", ["linearity.sp", "model_tree.sp", "model_string.sp"])
def test_project_dc_decks_run_dc_alone(name):
    spice.require_dc((BENCHES / name).read_text(), name)


def test_staircase_is_not_a_dc_deck():
    with pytest.raises(spice.SimulationError, match="tran"):
        spice.require_dc(generate_model.dac_deck(), "model_dac.sp")


def test_dc_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert dc_bench.main(["benches/linearity.sp", "measure.linearity"]) == 1
    assert "not set" in capsys.readouterr().err


def test_dc_bench_refuses_a_transient_deck(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert dc_bench.main(["benches/settling.sp", "measure.settling"]) == 1
    assert "tran analysis" in capsys.readouterr().err
