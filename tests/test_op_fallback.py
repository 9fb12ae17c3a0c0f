"""Failed operating points"""

import pathlib

import pytest

from tools import spice

CASE = pathlib.Path(__file__).parent / "cases" / "op_no_solution.sp"
BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
PROLOGUE = "optran 1 1 1 0 1u 0"


def deck(prologue):
    return CASE.read_text().replace("PROLOGUE", prologue)


def test_default_fallback_hides_failure(tmp_path):
    print("running the case with ngspice's defaults")
    log = spice.run(deck("* defaults"), tmp_path, minutes=2, strict=False)
    assert "Transient op finished successfully" in log


def test_project_prologue_fails_the_run(tmp_path):
    print("running the case with the project's prologue")
    with pytest.raises(spice.SimulationError):
        spice.run(deck(PROLOGUE), tmp_path, minutes=2, strict=False)


@pytest.mark.parametrize("name", ["linearity", "buffer", "settling", "stability", "startup", "supply", "function",
                                  "powerdown", "wake", "loop"])
def test_every_bench_turns_fallback_off(name):
    text = (BENCHES / f"{name}.sp").read_text()
    control = text.lower().split(".control", 1)
    assert len(control) == 2, f"{name}.sp has no .control block"
    first = next(line.strip() for line in control[1].splitlines() if line.strip() and not line.strip().startswith("*"))
    assert first == PROLOGUE, f"{name}.sp starts its .control block with {first!r}"
