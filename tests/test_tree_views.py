"""Bare and loaded views of the tree"""

import pytest

from circuits import generate_tree
from tools import tree_loads


def devices(text):
    return [line for line in text.splitlines() if line.startswith("x") or line.startswith(".subckt")]


def test_same_switches_in_both_views():
    print("tree views: the loaded view holds the bare view's switches and ports, line for line")
    assert devices(generate_tree.tree(loaded=True)) == devices(generate_tree.tree())


def test_only_the_loaded_view_carries_capacitors():
    print("tree views: capacitors in the loaded view only, one on every net but VSS")
    bare, loaded = generate_tree.tree(), generate_tree.tree(loaded=True)
    assert not [line for line in bare.splitlines() if line.lower().startswith("c")]
    capacitors = [line.split()[1] for line in loaded.splitlines() if line.lower().startswith("c")]
    inner = [generate_tree.node(level, index) for level in range(generate_tree.LEVELS - 1)
             for index in range(generate_tree.TAPS >> (level + 1))]
    lines = [f"B{bit}{suffix}" for bit in generate_tree.BITS for suffix in ("", "N")]
    taps = [f"T{tap}" for tap in range(generate_tree.TAPS)]
    assert sorted(capacitors) == sorted(inner + lines + taps + ["OUT"])


def test_loaded_view_carries_the_committed_extracted_loads():
    run, loads = generate_tree.read_loads()
    print(f"tree views: loads from {run}")
    assert run.startswith("`signoff extract signoff/tree.toml tree")
    for line in generate_tree.tree(loaded=True).splitlines():
        if line.startswith("cw_"):
            _, net, ground, value = line.split()
            assert ground == "VSS" and value == f"{loads[net]:.2f}f", line
    # the drawn tree's heaviest nets: B0 and B0N share 72 fF, the right column's level-2 nodes run around the array
    assert 99 < min(loads[name] for name in ("B0", "B0N", "B1", "B1N", "B2", "B2N")) < 150
    assert max(loads[generate_tree.node(2, index)] for index in range(32)) > 60


def test_committed_views_are_current():
    print("tree views: the committed netlists equal what the generator types out")
    assert (generate_tree.HERE / "tree.spice").read_text() == generate_tree.tree()
    assert (generate_tree.HERE / "tree_loaded.spice").read_text() == generate_tree.tree(loaded=True)


# loads summed from an extracted netlist
NETLIST = """* tree, extracted by Magic
.subckt tree T0 T1 B0 B0N OUT VSS
X0 OUT B0 T1 VSS sg13_hv_nmos w=1u l=0.45u
Cw0 B0 B0N 7.2e-14
Cw1 B0 VSS 30f
Cw2 n0_0 B0N 0.5e-15
C3 T1 0 2.5E-16
.ends
"""


def test_loads_count_each_capacitor_on_both_nets():
    print("tree views: 72 fF between B0 and B0N, 30 fF to VSS, 0.5 fF from N0_0 to B0N, 0.25 fF on T1")
    loads = tree_loads.net_loads(NETLIST)
    assert {net: round(value * 1e15, 6) for net, value in loads.items()} == {
        "B0": 102.0, "B0N": 72.5, "N0_0": 0.5, "T1": 0.25}


@pytest.mark.parametrize("line, message", [("Cw9 B0 B0N 12ohm", "not a capacitor"), ("Cw9 B0 B0N x1f", "not a number"),
                                           ("Cw9 B0 B0N", "without two nets"), ("Cw9 B0 B0N -1f", "negative")])
def test_garbled_capacitor_fails(line, message):
    print(f"tree views: {line!r}")
    with pytest.raises(tree_loads.LoadError, match=message):
        tree_loads.net_loads(NETLIST + line + "\n")


def test_extraction_without_a_net_of_the_tree_fails():
    print("tree views: an extraction that misses nets of the tree gives no table")
    with pytest.raises(tree_loads.LoadError, match="no capacitance"):
        tree_loads.table(tree_loads.net_loads(NETLIST), generate_tree.loaded_nets(), "test")


def test_missing_extraction_fails(tmp_path, capsys):
    assert tree_loads.main([str(tmp_path / "tree.spice")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("net,ff\nT0,1.0\n", "one run"),
    ("# run: x\nnet,ff\nT0,1.0\n", "exactly"),
])
def test_missing_or_short_load_table_fails(tmp_path, text, message):
    path = tmp_path / "tree_loads.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises((FileNotFoundError, ValueError), match=message):
        generate_tree.read_loads(path)
