"""Resistance of the drawn array against its extraction"""

import pathlib
import shutil
import subprocess

import pytest

from layout import ladder

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "array_resistance"
FINE = (ladder.FINE.width, ladder.FINE.length)
COARSE = (ladder.COARSE.width, ladder.COARSE.length)

# Magic lumps each Metal1 strap with the two head contacts on it, which leaves the script 0.68 ohm above the
# extraction for a fine string and 0.17 ohm for a coarse resistor. One fine head's contact (1.36 ohm) and half a
# junction (1.19 ohm) each lie above the tolerance, so losing either fails.
TOLERANCE = 1.0


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The plan drawn and extracted in a folder of its own, so that a stale build/gds can't answer for it."""
    folder = tmp_path_factory.mktemp("array")
    ladder.draw(ladder.plan()).write_gds(folder / "ladder.gds")
    config = folder / "ladder.toml"
    config.write_text("\n".join([
        f'include = "{ROOT / "signoff" / "ladder.limits.toml"}"',
        "",
        "[library]",
        'cells = ["ladder"]',
        f'schematic = "{ROOT / "circuits"}/{{cell}}.spice"',
        f'layout = "{folder}/{{cell}}.gds"',
        "",
        "[[cell]]",
        'name = "ladder"',
        'parasitics = "rc"',
        "",
    ]))
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    print(f"array resistance: extracting {folder / 'ladder.gds'}")
    done = subprocess.run([signoff, "extract", str(config), "ladder", "--to", str(folder / "extracted")], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "extracted" / "ladder.spice"


# against the extraction
def test_totals_match_extraction(extracted):
    own = ladder.totals(ladder.plan(), ladder.typical_resistance(), ladder.contact_figures())
    found = ladder.extracted_resistance(extracted)
    assert set(found) == set(own) and len(own) == 2 * ladder.SECTIONS
    for name, value in own.items():
        print(f"{name}: script {value['port']:.3f} ohm, extracted {found[name]:.3f} ohm")
        assert value["port"] == pytest.approx(found[name], abs=TOLERANCE), name


def test_tolerance_sees_one_head():
    side, per_cut = ladder.contact_figures()
    assert TOLERANCE < per_cut / ladder.head_cuts(ladder.FINE.width, side)


def test_contacts_and_metal_add_up():
    own = ladder.totals(ladder.plan(), ladder.typical_resistance(), ladder.contact_figures())
    for name, value in own.items():
        assert value["total"] == pytest.approx(value["contacts"] + value["metal"])
        assert value["port"] >= value["total"]
    assert own["fine3"]["contacts"] == pytest.approx(2 * ladder.UNITS * 15.0 / 11)
    assert own["coarse3"]["contacts"] == pytest.approx(2 * ladder.COARSE_UNITS * 15.0)


# known answers
def test_head_cuts():
    assert ladder.head_cuts(4.0, 0.16) == 11
    assert ladder.head_cuts(0.5, 0.16) == 1
    with pytest.raises(ValueError):
        ladder.head_cuts(0.25, 0.16)


def test_section_by_hand():
    wires, bodies = ladder.read_extracted(CASES / "section.spice")
    assert ladder.port_resistance(wires, bodies, "VREFL", "T16", FINE) == pytest.approx(6.0)
    assert ladder.port_resistance(wires, bodies, "T16", "VREFL", FINE) == pytest.approx(6.0)
    assert ladder.port_resistance(wires, bodies, "VREFL", "T16", COARSE) == pytest.approx(30.0)
    assert ladder.port_resistance(wires, bodies, "T16", "VREFL", COARSE) == pytest.approx(30.0)


# bad inputs
def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        ladder.extracted_resistance(tmp_path / "ladder.spice")


@pytest.mark.parametrize("case", ["garbled.spice", "truncated.spice"])
def test_garbled_netlist(case):
    with pytest.raises(ValueError):
        ladder.read_extracted(CASES / case)


def test_open_ends():
    wires, bodies = ladder.read_extracted(CASES / "open_end.spice")
    for short in (FINE, COARSE):
        with pytest.raises(ValueError):
            ladder.port_resistance(wires, bodies, "VREFL", "T16", short)


def test_whole_array_from_one_section():
    with pytest.raises(ValueError):
        ladder.extracted_resistance(CASES / "section.spice")


def test_table_without_contacts():
    with pytest.raises(ValueError):
        ladder.contact_figures(CASES / "no_cont.itf")
