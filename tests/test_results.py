"""Tests of make sim's bench runner"""

import sys
import textwrap

import pytest

from tools import results

ROW = "| inl | at most 0.5 | 0.02 | LSB | tt | 0.01 | 0.02 | met |"


def project(tmp_path, benches):
    """A throw-away project root with a configuration of these benches and a stand-in for signoff."""
    (tmp_path / "signoff").mkdir()
    entries = []
    for name, minutes in benches:
        entries.append(f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n'
                       + (f"minutes = {minutes}\n" if minutes else ""))
    (tmp_path / "signoff" / "dac.toml").write_text("\n".join(entries))
    fake = tmp_path / "fake_signoff.py"
    fake.write_text(textwrap.dedent(f"""
        import os, pathlib, sys
        args = sys.argv[1:]
        bench = args[2]
        out = pathlib.Path(args[args.index("--out") + 1])
        cores = args[args.index("-j") + 1]
        assert cores.isdigit() and os.environ["JOBS"] == cores
        out.mkdir(parents=True, exist_ok=True)
        (out / "cores").write_text(cores)
        if bench == "broken":
            print("ngspice fell over")
            sys.exit(3)
        (out / "spec").mkdir(parents=True, exist_ok=True)
        if bench != "tableless":
            (out / "spec" / "table.md").write_text({results.HEADER!r} + "\\n|---|\\n" + {ROW!r} + "\\n")
    """))
    return fake


def run(tmp_path, monkeypatch, benches, jobs=2):
    fake = project(tmp_path, benches)
    monkeypatch.setattr(results, "ROOT", tmp_path)
    script = tmp_path / "signoff_stand_in"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {fake} \"$@\"\n")
    script.chmod(0o755)
    return results.main(["--config", "signoff/dac.toml", "--signoff", str(script), "--jobs", str(jobs)])


def test_long_benches_start_first(tmp_path, monkeypatch):
    project(tmp_path, [("linearity", 0), ("settling", 0), ("extra", 0), ("model", 30), ("buffer", 5)])
    monkeypatch.setattr(results, "ROOT", tmp_path)
    assert results.start_order("signoff/dac.toml") == ["model", "linearity", "settling", "buffer", "extra"]
    assert results.benches("signoff/dac.toml") == ["linearity", "settling", "extra", "model", "buffer"]


def test_benches_with_samples_come_from_the_included_rows(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dac.limits.toml").write_text(
        '[[spec]]\nname = "inl"\nfigure = "linearity.inl_lsb"\nsamples = 12\n\n'
        '[[spec]]\nname = "settle"\nfigure = "settling.settle_us"\n')
    (tmp_path / "signoff" / "dac.toml").write_text(
        'include = "signoff/dac.limits.toml"\n\n[[spec]]\nname = "own"\nfigure = "buffer.offset_mv"\nsamples = 30\n')
    monkeypatch.setattr(results, "ROOT", tmp_path)
    assert results.sampled("signoff/dac.toml") == {"linearity", "buffer"}


@pytest.mark.parametrize("jobs, cores", [(1, 1), (2, 2), (3, 2), (4, 2), (6, 4), (8, 5), (16, 10)])
def test_splitter_takes_two_thirds(jobs, cores):
    assert results.splitter_cores(jobs) == cores


@pytest.mark.parametrize("bench, free, jobs, running, cores", [
    ("model", 2, 2, [], 2),
    ("model", 8, 8, [], 5),
    ("model", 3, 8, ["startup"], 0),
    ("startup", 0, 2, ["model"], 0),
    ("linearity", 0, 2, ["model", "startup"], 0),
    ("linearity", 2, 8, ["model", "startup"], 2),
    ("stability", 0, 8, ["model", "startup", "linearity"], 0),
    ("stability", 1, 8, ["model", "linearity"], 1),
    ("buffer", 0, 2, ["linearity"], 0),
    ("buffer", 2, 2, [], 2),
    ("settling", 1, 1, [], 1),
])
def test_cores_for_each_bench(bench, free, jobs, running, cores):
    assert results.cores_for(bench, free, jobs, running, {"model"}, {"linearity", "buffer"}) == cores


def test_no_cores_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, [("settling", 0)], jobs=0)


def test_table_in_configuration_order(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, [("linearity", 0), ("model", 30), ("settling", 0)]) == 0
    out = capsys.readouterr().out
    assert "start model (1 of 3)" in out
    assert "done settling in" in out
    table = (tmp_path / "build" / "sim" / "table.md").read_text()
    rows = [line.split()[1] for line in table.splitlines() if line.startswith("| ") and ROW[2:] in line]
    assert rows == ["linearity", "model", "settling"]
    for bench in ("linearity", "model", "settling"):
        assert (tmp_path / "build" / "signoff" / f"dac.sim.{bench}" / "spec" / "table.md").is_file()


@pytest.mark.parametrize("bad", ["broken", "tableless"])
def test_failed_bench_fails_the_run(tmp_path, monkeypatch, capsys, bad):
    assert run(tmp_path, monkeypatch, [("linearity", 0), (bad, 0), ("settling", 0)]) == 1
    captured = capsys.readouterr()
    assert f"FAILED {bad}" in captured.err
    assert "done linearity" in captured.out and "done settling" in captured.out
    assert not (tmp_path / "build" / "sim" / "table.md").exists()


def test_garbled_table(tmp_path, monkeypatch):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "table.md").write_text("| Row | Worst |\n|---|---|\n| inl | 0.02 |\n")
    with pytest.raises(results.ResultsError):
        results.table_rows("signoff/dac.toml", "linearity", tmp_path)
    (folder / "table.md").write_text(results.HEADER + "\n|---|\n")
    with pytest.raises(results.ResultsError):
        results.table_rows("signoff/dac.toml", "linearity", tmp_path)


def test_every_bench_is_told_its_cores(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, [("linearity", 0), ("model", 30), ("settling", 0)], jobs=2) == 0
    out = capsys.readouterr().out
    assert "start model (1 of 3) on 2 of 2 cores" in out
    given = {bench: (tmp_path / "build" / "signoff" / f"dac.sim.{bench}" / "cores").read_text()
             for bench in ("model", "linearity", "settling")}
    print(given)
    assert given["model"] == "2"
    assert set(given.values()) <= {"1", "2"}
