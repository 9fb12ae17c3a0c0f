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
        import pathlib, sys
        args = sys.argv[1:]
        bench = args[2]
        out = pathlib.Path(args[args.index("--out") + 1])
        assert args[args.index("-j") + 1].isdigit()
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
    project(tmp_path, [("linearity", 0), ("settling", 0), ("model", 30), ("buffer", 5)])
    monkeypatch.setattr(results, "ROOT", tmp_path)
    assert results.start_order("signoff/dac.toml") == ["model", "buffer", "linearity", "settling"]
    assert results.benches("signoff/dac.toml") == ["linearity", "settling", "model", "buffer"]


@pytest.mark.parametrize("jobs, count, cores", [(2, 8, 1), (8, 8, 1), (16, 8, 2), (8, 3, 2), (1, 1, 1)])
def test_cores_each(jobs, count, cores):
    assert results.cores_each(jobs, count) == cores


def test_no_cores_fails():
    with pytest.raises(SystemExit):
        results.cores_each(0, 8)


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


@pytest.mark.parametrize("bench, running, allowed", [
    ("model", [], True),
    ("linearity", ["model"], True),
    ("buffer", ["model", "linearity"], False),
    ("model", ["linearity"], True),
    ("model", ["linearity", "buffer"], False),
    ("buffer", ["linearity", "settling"], True),
    ("buffer", ["linearity", "settling", "startup", "supply"], False),
])
def test_own_runner_has_one_bench_beside_it(bench, running, allowed):
    assert results.may_start(bench, running, {"model"}, 4) is allowed


def test_own_runners_are_the_command_benches(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dac.toml").write_text(
        '[[bench]]\nname = "linearity"\ndeck = "benches/linearity.sp"\n\n'
        '[[bench]]\nname = "model"\ncell = ["ladder"]\ncommand = "python3 -m model.bench"\nminutes = 30\n')
    monkeypatch.setattr(results, "ROOT", tmp_path)
    assert results.own_runners("signoff/dac.toml") == {"model"}
