"""Datasheet plots"""

import numpy as np
import pytest

from measure import linearity
from measure.waveform import MeasureError
from tools import plots

LSB = linearity.LSB
BUMP_CODE = 100
BUMP_LSB = 0.1


def linearity_run(folder, bump=BUMP_LSB):
    """Linearity files of an ideal DAC with one code raised by bump LSB, in the bench's own format."""
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    sweep = np.arange(linearity.FIRST + linearity.CODE_OFFSET, linearity.LAST + 0.5, 0.5)
    codes = np.floor(sweep)
    tree = 0.005 + codes * LSB
    tree[np.isclose(sweep, BUMP_CODE + linearity.CODE_OFFSET)] += bump * LSB
    tree[np.isclose(sweep - codes, linearity.DIP_OFFSET)] = 0.0
    np.savetxt(folder / linearity.TREE_FILE, np.column_stack([sweep, sweep, sweep, tree]))
    vin = np.arange(0.0, 1.23, 0.02)
    np.savetxt(folder / linearity.BUFFER_FILE, np.column_stack([vin, vin, vin, vin + 1e-3]))
    return folder


def test_known_inl_and_dnl(tmp_path):
    print(f"one code raised by {BUMP_LSB} LSB")
    codes, inl, dnl = plots.transfer_errors(linearity_run(tmp_path / "run"))
    assert codes[0] == linearity.FIRST and codes[-1] == linearity.LAST
    index = BUMP_CODE - linearity.FIRST
    assert inl[index] == pytest.approx(BUMP_LSB, abs=1e-6)
    assert np.abs(np.delete(inl, index)).max() < 1e-6
    assert dnl[index - 1] == pytest.approx(BUMP_LSB, abs=1e-6)
    assert dnl[index] == pytest.approx(-BUMP_LSB, abs=1e-6)


def test_lowered_code_has_negative_inl(tmp_path):
    print("one code lowered")
    codes, inl, _ = plots.transfer_errors(linearity_run(tmp_path / "run", bump=-2 * BUMP_LSB))
    assert inl[BUMP_CODE - linearity.FIRST] == pytest.approx(-2 * BUMP_LSB, abs=1e-6)


def fake_runs(root):
    spec = root / plots.FOLDER / "nominal" / "spec"
    linearity_run(spec / "linearity" / plots.CORNER)
    return spec


def test_missing_input_fails(tmp_path, monkeypatch):
    print("no settling or stability files")
    fake_runs(tmp_path)
    (tmp_path / plots.PLOTS).mkdir(parents=True)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots, "cells", lambda: "extracted array")
    assert plots.main(["--no-run", "--samples", "0"]) == 1


def test_missing_sample_fails(tmp_path, monkeypatch):
    print("no mismatch sample folders")
    fake_runs(tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots, "cells", lambda: "extracted array")
    assert plots.main(["--no-run", "--samples", "2"]) == 1


def test_garbled_linearity_file_fails(tmp_path):
    print("garbled tree file")
    folder = linearity_run(tmp_path / "run")
    (folder / linearity.TREE_FILE).write_text("code tree\n")
    with pytest.raises(MeasureError):
        plots.transfer_errors(folder)


def test_plot_is_small(tmp_path, monkeypatch):
    print("INL and DNL plot of the synthetic run")
    folder = linearity_run(tmp_path / "run")
    (tmp_path / plots.PLOTS).mkdir(parents=True)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    import matplotlib
    matplotlib.use("Agg")
    plots.plot_linearity(folder, [folder], "test", "schematic")
    size = (tmp_path / plots.PLOTS / "inl_dnl.png").stat().st_size
    assert 1000 < size < plots.LIMIT_BYTES
