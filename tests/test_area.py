"""Area comparison tests"""

import math
import sys

import pytest

from model import area
from model.allocation import CHOSEN


def test_equal_allocations_need_equal_area():
    for x, z in [(CHOSEN.x, CHOSEN.z), (0.3, 0.3), (0.127, 0.975)]:
        factor = area.area_factor(x, z, x, z)
        print(f"x {x:.3f} z {z:.3f} against itself: {factor:.12f}")
        assert factor == 1.0


# Hand sums at one coarse tap, no fit. At tap 128 of the 4 + 4 string (p 8, q 0) the fine weights are zero
# and the coarse weights square-sum to 2^(2 n2) p (2^n1 - p) / 2^n1 = 256 * 8 * 8 / 16 = 1024, times a
# section's variance of 16 (z^2/x + (1-z)^2/(1-x)) a^2/A. The bracket is 1 at any x = z and
# 0.16/0.2 + 0.36/0.8 = 1.25 at x 0.2, z 0.4.
def test_factor_at_a_coarse_tap_is_the_bracket():
    factor = area.area_factor(0.2, 0.4, 0.5, 0.5, fit=None, codes=(128, 128))
    print(f"tap 128, x 0.2 z 0.4 against x = z = 0.5: {factor:.6f} against 1.25 by hand")
    assert factor == pytest.approx(1.25, rel=1e-12)


# 3 + 5 string, tap 104 (p 3, q 8), units of a^2/A: x 0.2, z 0.4 gives 10 * 1784 + 320 * 6 = 19760, and
# x = z = 0.2 gives 8 * 1784 + 320 * 6 = 16192, because the fine unit's variance depends on x alone
def test_factor_with_the_fine_term_has_known_answer():
    factor = area.area_factor(0.2, 0.4, 0.2, 0.2, coarse_bits=3, fine_bits=5, fit=None, codes=(104, 104))
    print(f"3 + 5 tap 104, x 0.2 z 0.4 against x = z = 0.2: {factor:.6f} against {19760 / 16192:.6f} by hand")
    assert factor == pytest.approx(19760 / 16192, rel=1e-12)


@pytest.mark.parametrize("x, z", [(0.127, 0.975), (0.909, 0.975), (0.5, 0.975), (0.5, 0.5)])
def test_factors_in_both_orders(x, z):
    forward = area.area_factor(x, z, CHOSEN.x, CHOSEN.z)
    backward = area.area_factor(CHOSEN.x, CHOSEN.z, x, z)
    split = area.area_factor(x, x, CHOSEN.x, CHOSEN.z) * area.area_factor(x, z, x, x)
    print(f"x {x} z {z}: {forward:.4f} against chosen, {backward:.4f} the other way, {split:.4f} split")
    assert forward > 1.0 > backward
    assert forward * backward == pytest.approx(1.0, rel=1e-12)
    assert split == pytest.approx(forward, rel=1e-12)


def test_named_cases_keep_their_order():
    table = {row["case"]: row for row in area.rows()}
    small, large = table["small, low-value coarse"], table["large, low-value coarse"]
    print(f"small coarse {small['chosen']:.3f}, large coarse {large['chosen']:.3f}")
    assert small["chosen"] > large["chosen"] > table["equal areas, x = z"]["chosen"] > 1.0
    assert table["chosen, x = z"]["chosen"] == 1.0


def test_page_is_written(tmp_path, monkeypatch, capsys):
    output = tmp_path / "area.md"
    monkeypatch.setattr(sys, "argv", ["model.area", "--output", str(output)])
    area.main()
    text = output.read_text()
    print(capsys.readouterr().out)
    assert "from the model" in text
    assert "Command: `make area`" in text
    # three table headers, five cases twice and three figure 6 rows
    assert sum(line.startswith("| ") for line in text.splitlines()) == 3 + 5 + 5 + 3


@pytest.mark.parametrize("call, error, message", [
    (lambda: area.area_factor(1.2, 0.5, 0.5, 0.5), ValueError, "x must lie strictly between 0 and 1"),
    (lambda: area.area_factor(0.5, 0.5, 0.5, 0.0), ValueError, "z must lie strictly between 0 and 1"),
    (lambda: area.area_factor(0.5, math.nan, 0.5, 0.5), ValueError, "z must be finite"),
    (lambda: area.area_factor("0.5", 0.5, 0.5, 0.5), TypeError, "x must be a real number"),
    (lambda: area.worst_variance(0.5, 0.5, codes=(255, 32)), ValueError, "must not fall"),
    (lambda: area.worst_variance(0.5, 0.5, codes=(32, 257)), ValueError, "within 0..256"),
    (lambda: area.worst_variance(0.5, 0.5, fit=None, codes=(-1, 10)), ValueError, "within 0..256"),
    (lambda: area.worst_variance(0.5, 0.5, codes=(32.0, 255)), TypeError, "codes must be integers"),
    (lambda: area.worst_variance(0.5, 0.5, coarse_bits=3.5), TypeError, "coarse bits must be an integer"),
])
def test_bad_input_fails_clearly(call, error, message):
    print(f"expect {error.__name__}: {message}")
    with pytest.raises(error, match=message):
        call()
