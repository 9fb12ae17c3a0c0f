"""Bare and loaded views of the tree"""

from circuits import generate_tree


def devices(text):
    return [line for line in text.splitlines() if line.startswith("x") or line.startswith(".subckt")]


def test_same_switches_in_both_views():
    print("tree views: the loaded view holds the bare view's switches and ports, line for line")
    assert devices(generate_tree.tree(loaded=True)) == devices(generate_tree.tree())


def test_only_the_loaded_view_carries_capacitors():
    print("tree views: capacitors in the loaded view only, on every inner node and gate line")
    bare, loaded = generate_tree.tree(), generate_tree.tree(loaded=True)
    assert not [line for line in bare.splitlines() if line.lower().startswith("c")]
    capacitors = [line.split()[1] for line in loaded.splitlines() if line.startswith("cw")]
    inner = [generate_tree.node(level, index) for level in range(generate_tree.LEVELS - 1)
             for index in range(generate_tree.TAPS >> (level + 1))]
    lines = [f"B{bit}{suffix}" for bit in generate_tree.BITS for suffix in ("", "N")]
    assert sorted(capacitors) == sorted(inner + lines)


def test_committed_views_are_current():
    print("tree views: the committed netlists equal what the generator types out")
    assert (generate_tree.HERE / "tree.spice").read_text() == generate_tree.tree()
    assert (generate_tree.HERE / "tree_loaded.spice").read_text() == generate_tree.tree(loaded=True)
