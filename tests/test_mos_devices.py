"""The drawn MOS blocks read their devices from the hand-written subcircuits"""

import pytest

from layout import mos

ROOT = mos.pathlib.Path(__file__).resolve().parent.parent


def test_buffer_devices_are_read_with_their_sizes():
    devices = mos.read_devices(ROOT / "circuits" / "buffer.spice", "buffer")
    pair = devices["xmp1"]
    assert pair.model == "sg13_hv_pmos"
    assert pair.nets == ("mirror", "INN", "tail", "VDD")
    assert (pair.w, pair.l, pair.ng) == (112.0, 5.6, 8)
    assert devices["xcc"].model == "cap_cmim"
    assert devices["xrz"].nets == ("out1", "zc", "VSS")


def test_bias_devices_are_read():
    devices = mos.read_devices(ROOT / "circuits" / "bias.spice", "bias")
    assert devices["xr1"].l == 138.0
    assert sum(name.startswith("xms1") for name in devices) == 10


def write(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell A B VSS\n{body}\n.ends cell\n")
    return path


def test_an_unread_line_fails(tmp_path):
    with pytest.raises(mos.LayoutError, match="cannot read"):
        mos.read_devices(write(tmp_path, "xq1 A B VSS npn13G2 le=1u"), "cell")


def test_a_multiplier_fails(tmp_path):
    with pytest.raises(mos.LayoutError, match="m="):
        mos.read_devices(write(tmp_path, "xm1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2"), "cell")


def test_a_wrong_net_count_fails(tmp_path):
    with pytest.raises(mos.LayoutError, match="nets"):
        mos.read_devices(write(tmp_path, "xm1 A B VSS sg13_hv_nmos w=1u l=1u"), "cell")


def test_a_missing_subcircuit_fails(tmp_path):
    with pytest.raises(mos.LayoutError, match="no devices"):
        mos.read_devices(write(tmp_path, "xm1 A B VSS VSS sg13_hv_nmos w=1u l=1u"), "other")
