"""Pair gradient script on the drawn buffer and on known placements"""

import gdstk
import numpy as np
import pytest

from layout import buffer, pair_gradient
from layout.pair_gradient import LayoutError

# far above the 1e-17 mV of rounding and far below any real residue
CANCELLED = 1e-9
# the plain placement at 1 mV/mm leaves tens of microvolts along x
CLEARLY = 1e-3


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("buffer") / "buffer.gds"
    buffer.draw().drawing.library.write_gds(path)
    return path


def synthetic(tmp_path, names):
    """A flat buffer cell holding one 1 by 1 um gate finger a device, at the given centres."""
    library = gdstk.Library("buffer")
    cell = library.new_cell("buffer")
    for name, (x, y) in names.items():
        finger = gdstk.rectangle((x - 0.5, y - 0.5 - pair_gradient.ENDCAP), (x + 0.5, y + 0.5 + pair_gradient.ENDCAP),
                                 layer=pair_gradient.GATPOLY[0], datatype=pair_gradient.GATPOLY[1])
        if name:
            finger.set_gds_property(pair_gradient.PROPERTY, name)
        cell.add(finger)
    path = tmp_path / "buffer.gds"
    library.write_gds(path)
    return path


def test_drawn_pair_cancels_a_linear_gradient(drawn):
    print("pair_gradient: a linear gradient on the drawn pair and load leaves no offset, along x, y and the diagonal")
    placement = pair_gradient.read_placement(drawn)
    for angle in pair_gradient.DIRECTIONS.values():
        pair, load = pair_gradient.offsets(placement, pair_gradient.MV_PER_UM, angle)
        assert abs(pair) < CANCELLED
        assert abs(load) < CANCELLED


def test_plain_placement_leaves_a_clearly_larger_offset(drawn):
    print("pair_gradient: the same units in plain AABB rows leave a clearly larger offset along x and the diagonal")
    placement = pair_gradient.plain(pair_gradient.read_placement(drawn))
    for direction in ("x", "diagonal"):
        pair, load = pair_gradient.offsets(placement, pair_gradient.MV_PER_UM, pair_gradient.DIRECTIONS[direction])
        assert abs(pair) > CLEARLY
        assert abs(load) > CLEARLY


def test_plain_placement_keeps_the_sites(drawn):
    print("pair_gradient: the plain placement moves units between the drawn sites of their own group only")
    placement = pair_gradient.read_placement(drawn)
    simple = pair_gradient.plain(placement)
    for names in (("xmp1", "xmp2"), pair_gradient.SIDES["mirror"] + pair_gradient.SIDES["output"]):
        before = np.concatenate([placement.centres[name] for name in names])
        after = np.concatenate([simple.centres[name] for name in names])
        assert sorted(map(tuple, before.round(6))) == sorted(map(tuple, after.round(6)))


def test_load_share_printed(drawn, capsys):
    print("pair_gradient: the table gives the load's share beside the pair's for both placements")
    assert pair_gradient.main([str(drawn)]) == 0
    out = capsys.readouterr().out
    assert "| Gradient along | Drawn pair | Drawn load share | Plain pair | Plain load share |" in out
    rows = [line for line in out.splitlines() if line.startswith("| x |") or line.startswith("| diagonal |")]
    assert len(rows) == 2
    assert all(len(line.split("|")) == 7 for line in rows)


def test_known_offset(tmp_path):
    print("pair_gradient: xmp1 10 um left of xmp2 under 1 mV/um along x gives -10 mV, and none along y")
    path = synthetic(tmp_path, {"xmp1": (0.0, 0.0), "xmp2": (10.0, 0.0), "xmn1a": (0.0, -20.0), "xmn1b": (0.0, -20.0),
                                "xmn2a": (4.0, -20.0), "xmn2b": (4.0, -20.0)})
    placement = pair_gradient.read_placement(path)
    pair, load = pair_gradient.offsets(placement, 1.0, 0.0, gm_ratio=0.5)
    assert pair == pytest.approx(-10.0)
    assert load == pytest.approx(-2.0)
    pair, load = pair_gradient.offsets(placement, 1.0, 90.0, gm_ratio=0.5)
    assert pair == pytest.approx(0.0, abs=1e-12)
    assert load == pytest.approx(0.0, abs=1e-12)


def test_missing_layout_fails(tmp_path):
    print("pair_gradient: a missing GDS fails")
    assert pair_gradient.main([str(tmp_path / "missing.gds")]) == 1
    with pytest.raises(LayoutError):
        pair_gradient.read_placement(tmp_path / "missing.gds")


def test_garbled_layout_fails(tmp_path, drawn):
    print("pair_gradient: a file that is no GDS, and a GDS cut short, fail")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a layout")
    with pytest.raises(LayoutError):
        pair_gradient.read_placement(junk)
    short = tmp_path / "short.gds"
    short.write_bytes(drawn.read_bytes()[:300])
    with pytest.raises(LayoutError):
        pair_gradient.read_placement(short)
    assert pair_gradient.main([str(short)]) == 1


def test_untagged_or_misnamed_units_fail(tmp_path):
    print("pair_gradient: a layout without the load's names, or with a unit of an unknown device, fails")
    with pytest.raises(LayoutError):
        pair_gradient.read_placement(synthetic(tmp_path, {"xmp1": (0.0, 0.0), "xmp2": (10.0, 0.0)}))
    names = {name: (float(index), 0.0) for index, name in enumerate(pair_gradient.DEVICES)}
    names["xmp3"] = (20.0, 0.0)
    with pytest.raises(LayoutError):
        pair_gradient.read_placement(synthetic(tmp_path, names))


def test_wrong_top_cell_fails(drawn):
    print("pair_gradient: a top cell that the file does not hold fails")
    with pytest.raises(LayoutError):
        pair_gradient.read_placement(drawn, top="bias")
