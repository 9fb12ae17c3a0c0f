"""Dual-string variance model tests"""

import math

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from model.allocation import CHOSEN
from tools import string_mc
from tools.spice import SimulationError
from model.variance import (SHEET_MISMATCH, DualString, Unit, endpoint_fit, inl_variance, section_variance,
                            tap_inl, worst)

AREA = 1000.0
FIT = (32, 255)


def section_ratio(x, z):
    return section_variance(x, z, AREA) / section_variance(0.5, 0.5, AREA)


def worst_inl_sigma(x, z, coarse_bits=4, fine_bits=4, fit=None):
    return math.sqrt(inl_variance(x, z, AREA, coarse_bits, fine_bits, fit).max())


# paper figures
@pytest.mark.parametrize("area_share, impedance_share, printed", [
    (0.01, 0.25, 6.8), (0.01, 0.99, 98.0), (0.01, 0.5, 25.3), (0.25, 0.75, 2.3), (0.99, 0.01, 98.0),
])
def test_section_variance_reproduces_table_one(area_share, impedance_share, printed):
    # Table I of the paper prints these with its row and column labels exchanged
    value = section_ratio(area_share, impedance_share)
    print(f"u {area_share} v {impedance_share}: {value:.2f} against {printed}")
    assert value == pytest.approx(printed, abs=0.05)


@pytest.mark.parametrize("x, z, printed", [
    (0.01, 0.01, 512.02), (0.5, 0.01, 716.98), (0.95, 0.01, 2267.19),
    (0.01, 0.5, 2572.9), (0.5, 0.5, 526.84), (0.01, 0.95, 4864.07), (0.95, 0.95, 756.58),
])
def test_inl_variance_reproduces_table_two(x, z, printed):
    # Table II prints 7565.82 at x = z = 0.95, but its own loss of 0.563 bits gives 756.6
    normalized = worst_inl_sigma(x, z, 4, 6) * math.sqrt(AREA) / SHEET_MISMATCH
    print(f"x {x} z {z}: {normalized:.2f} against {printed}")
    assert normalized == pytest.approx(printed, rel=2e-4)


# minimum at x = z
@pytest.mark.parametrize("z", [0.05, 0.18, 0.6])
def test_section_variance_is_least_at_x_equal_z(z):
    along_x = minimize_scalar(lambda x: section_variance(x, z, AREA), bounds=(1e-3, 1 - 1e-3), method="bounded")
    along_z = minimize_scalar(lambda zz: section_variance(z, zz, AREA), bounds=(1e-3, 1 - 1e-3), method="bounded")
    print(f"z {z}: least at x {along_x.x:.5f}, and at z {along_z.x:.5f} for x = {z}")
    assert along_x.x == pytest.approx(z, abs=1e-4)
    assert along_z.x == pytest.approx(z, abs=1e-4)
    assert section_variance(z, z, AREA) == pytest.approx(16 * SHEET_MISMATCH**2 / AREA, rel=1e-12)


@pytest.mark.parametrize("x", [0.05, 0.18, 0.6])
@pytest.mark.parametrize("fit", [None, FIT])
def test_inl_variance_is_least_at_z_equal_x(x, fit):
    found = minimize_scalar(lambda z: worst_inl_sigma(x, z, fit=fit), bounds=(1e-3, 1 - 1e-3), method="bounded")
    print(f"x {x} fit {fit}: worst INL sigma least at z {found.x:.5f}")
    assert found.x == pytest.approx(x, abs=1e-3)


# growth with |x - z|
STEPS = [0.0, 0.02, 0.07, 0.19]


@pytest.mark.parametrize("side", [1.0, -1.0])
@pytest.mark.parametrize("order", ["outward", "inward"])
def test_section_variance_grows_with_distance(side, order):
    z = 0.3
    points = [z + side * step for step in STEPS]
    values = [section_variance(x, z, AREA) for x in points]
    if order == "inward":
        points, values = points[::-1], values[::-1]
    print(order, [f"{x:.2f}: {v:.4g}" for x, v in zip(points, values)])
    steps = np.diff(values)
    assert (steps > 0).all() if order == "outward" else (steps < 0).all()
    code, _ = worst(values, points)
    assert code == pytest.approx(z + side * STEPS[-1])


@pytest.mark.parametrize("side", [1.0, -1.0])
@pytest.mark.parametrize("order", ["outward", "inward"])
def test_inl_sigma_grows_with_distance(side, order):
    x = 0.3
    points = [x + side * step for step in STEPS]
    values = [worst_inl_sigma(x, z, fit=FIT) for z in points]
    if order == "inward":
        points, values = points[::-1], values[::-1]
    print(order, [f"{z:.2f}: {v:.4g}" for z, v in zip(points, values)])
    steps = np.diff(values)
    assert (steps > 0).all() if order == "outward" else (steps < 0).all()


def test_inl_sigma_falls_as_x_equal_z_shrinks():
    values = [worst_inl_sigma(share, share, fit=FIT) for share in (0.6, 0.3, 0.1, 0.03)]
    print(values)
    assert (np.diff(values) < 0).all()


# model against a numpy Monte Carlo
STRINGS = {
    "chosen": CHOSEN,
    "wide coarse": DualString(Unit(3.0, 3.0), Unit(0.6, 12.0), 4),
    "z far above x": DualString(Unit(1.0, 1.2), Unit(6.0, 2.0), 2),
    "x far above z": DualString(Unit(0.5, 1.0), Unit(2.0, 40.0), 4),
}


@pytest.mark.parametrize("name", list(STRINGS))
@pytest.mark.parametrize("fit", [None, FIT])
def test_model_matches_numpy_monte_carlo(name, fit):
    string = STRINGS[name]
    predicted = string.inl_sigma(fit)
    sampled = tap_inl(*_drawn(string), fit).std(axis=0, ddof=1)
    codes = np.arange(FIT[0] + 1, FIT[1]) if fit else np.arange(1, 256)
    worst_predicted = worst(predicted[codes], codes)
    worst_sampled = worst(sampled[codes], codes)
    ratio = sampled[codes] / predicted[codes]
    print(f"{name} x {string.x:.3f} z {string.z:.3f} fit {fit}: model {worst_predicted[1]:.4f} LSB at code "
          f"{worst_predicted[0]}, Monte Carlo {worst_sampled[1]:.4f} LSB at code {worst_sampled[0]}, "
          f"ratio {ratio.min():.3f} to {ratio.max():.3f}")
    assert worst_sampled[1] == pytest.approx(worst_predicted[1], rel=0.05)
    assert np.all(np.abs(ratio - 1.0) < 0.05)


def _drawn(string):
    coarse, fine = string.draw(10_000, seed=1)
    return coarse.sum(axis=2), fine


def test_unit_sigma_carries_edge_terms():
    # 0.5 x 3 um: sheet 1.2175 %, width edge 1.1276 %, length edge 0.4686 %, body share 0.9158
    unit = Unit(0.5, 3.0)
    print(f"0.5 x 3 um unit sigma {unit.sigma():.4%}, body share {unit.body / unit.resistance:.4f}")
    assert unit.body / unit.resistance == pytest.approx(0.91584, abs=1e-4)
    assert unit.sigma() == pytest.approx(0.91584 * math.sqrt(1.2175**2 + 1.1276**2 + 0.4686**2) / 100, rel=1e-3)


# kit figures
def test_unit_matches_kit_nominal():
    # nominal tt values of the ngspice unit run in runs/string_mc.md
    assert Unit(4.0, 3.71).resistance == pytest.approx(257.93, abs=0.01)
    assert Unit(0.5, 20.06).resistance == pytest.approx(10326.70, abs=0.05)


def test_chosen_allocation():
    print(f"x {CHOSEN.x:.4f} z {CHOSEN.z:.4f} current {CHOSEN.current() * 1e6:.2f} uA "
          f"INL sigma {CHOSEN.inl_sigma(FIT)[FIT[0]:FIT[1] + 1].max():.4f} LSB")
    assert CHOSEN.x == pytest.approx(CHOSEN.z, abs=0.002)
    assert CHOSEN.current() == pytest.approx(20e-6, rel=0.02)
    assert CHOSEN.inl_sigma(FIT).max() < 0.045


# tap resistance
def equal_units(coarse_units=16):
    """A string whose coarse resistor is coarse_units fine units in series, every unit alike."""
    unit = Unit(0.5, 10.0)
    return DualString(fine=unit, coarse=unit, coarse_units=coarse_units), unit.resistance


@pytest.mark.parametrize("tap, units_of_resistance", [
    # section 8 r (16 r across 16 r); coarse nodes see p sections below and 16 - p above
    (16 * 8, 32.0), (16 * 4, 24.0), (16, 7.5),
    # tap 8: 8 r to ground, and 8 r to tap 16, which sees 16 r || 120 r to ground
    (8, 47 / 8),
    (0, 0.0), (256, 0.0),
])
def test_tap_resistance_of_equal_units_has_known_answer(tap, units_of_resistance):
    string, unit = equal_units()
    found = string.tap_resistance()[tap] / unit
    print(f"tap {tap}: {found:.6f} units against {units_of_resistance:.6f}")
    assert found == pytest.approx(units_of_resistance, rel=1e-9, abs=1e-9)


def test_tap_resistance_sees_a_halved_coarse_resistor():
    # with 8 units a coarse resistor the section is 16/3 units, so mid-scale reads 64/3 in place of 32
    string, unit = equal_units(coarse_units=8)
    found = string.tap_resistance()[128] / unit
    print(f"mid-scale with the coarse resistor halved: {found:.6f} units")
    assert found == pytest.approx(64 / 3, rel=1e-9)


# worst picking
def test_worst_picks_the_largest_in_both_orders():
    codes = [40, 41, 42, 43]
    values = [0.011, 0.037, 0.029, 0.002]
    assert worst(values, codes) == (41, 0.037)
    assert worst(values[::-1], codes[::-1]) == (41, 0.037)
    assert worst([-0.5, 0.2]) == (1, 0.2)


# bad inputs
@pytest.mark.parametrize("call, error, message", [
    (lambda: Unit(-1.0, 3.0), ValueError, "width must be positive"),
    (lambda: Unit(0.3, 3.0), ValueError, "below the rppd minimum"),
    (lambda: Unit(4.0, float("nan")), ValueError, "length must be finite"),
    (lambda: Unit("4", 3.0), TypeError, "width must be a real number"),
    (lambda: Unit(None, 3.0), TypeError, "width must be a real number"),
    (lambda: section_variance(1.2, 0.1, AREA), ValueError, "x must lie strictly between 0 and 1"),
    (lambda: section_variance(0.1, 0.0, AREA), ValueError, "z must lie strictly between 0 and 1"),
    (lambda: section_variance(0.1, 0.1, -5.0), ValueError, "total area must be positive"),
    (lambda: section_variance(0.1, None, AREA), TypeError, "z must be a real number"),
    (lambda: inl_variance(float("nan"), 0.1, AREA), ValueError, "x must be finite"),
    (lambda: inl_variance(0.1, 0.1, AREA, coarse_bits=2.5), TypeError, "coarse bits must be an integer"),
    (lambda: DualString(Unit(4.0, 3.7), "coarse", 4), TypeError, "coarse must be a Unit"),
    (lambda: DualString(Unit(4.0, 3.7), Unit(0.5, 20.0), 0), ValueError, "coarse units must be at least 1"),
    (lambda: endpoint_fit(np.zeros((257, 3)), 255, 32), ValueError, "must rise"),
    (lambda: endpoint_fit(np.zeros(257), 32, 255), ValueError, "not of 1 dimensions"),
    (lambda: tap_inl(np.full((2, 16), 1e3), np.full((2, 15, 16), 1e2)), ValueError, "do not describe"),
    (lambda: tap_inl(np.full((2, 16), np.nan), np.full((2, 16, 16), 1e2)), ValueError, "finite and positive"),
    (lambda: worst([]), ValueError, "non-empty"),
    (lambda: worst([0.1, float("nan")]), ValueError, "NaN"),
    (lambda: CHOSEN.draw(10, seed=-1), ValueError, "seed must be at least 0"),
])
def test_bad_input_fails_clearly(call, error, message):
    with pytest.raises(error, match=message):
        call()


# string Monte Carlo measurement
def _log(taps, current=-20e-6, skip=()):
    lines = ["Circuit: ladder alone", "garbled = line = here", f"current = {current:.6e}"]
    lines += [f"offset{tap} = {taps[tap] - tap * 1.2 / 256:.9e}" for tap in range(1, 256) if tap not in skip]
    return "\n".join(lines)


def test_string_inl_has_known_answer():
    ideal = np.arange(257) * 1.2 / 256
    bowed = ideal.copy()
    bowed[100] += 0.1 * 1.2 / 256
    bowed[200] -= 0.25 * 1.2 / 256
    taps, current = string_mc.taps_from(_log(bowed * 1.02 + 0.003 * (np.arange(257) > 0)))
    inl = string_mc.inl_of(taps)
    print(f"INL at 100 {inl[100]:+.4f}, at 200 {inl[200]:+.4f}, current {current * 1e6:.2f} uA")
    assert current == pytest.approx(20e-6)
    assert inl[100] == pytest.approx(0.102, abs=1e-3)
    assert inl[200] == pytest.approx(-0.255, abs=1e-3)
    assert np.abs(np.delete(inl[32:256], [100 - 32, 200 - 32])).max() < 1e-3


def test_string_log_with_a_missing_tap_fails():
    ideal = np.arange(257) * 1.2 / 256
    with pytest.raises(SimulationError, match="1 taps or the current missing"):
        string_mc.taps_from(_log(ideal, skip=(77,)))
    with pytest.raises(ValueError, match="257 finite tap voltages"):
        string_mc.inl_of(np.append(ideal[:-1], np.nan))
    with pytest.raises(ValueError, match="257 finite tap voltages"):
        string_mc.inl_of(ideal[:200])


# off-diagonal cells of Table II
@pytest.mark.parametrize("x, z, printed, bits_lost", [(0.95, 0.5, 1271.16, 1.31), (0.5, 0.95, 690.24, 0.431)])
def test_inl_variance_reproduces_table_two_off_diagonal(x, z, printed, bits_lost):
    normalized = worst_inl_sigma(x, z, 4, 6) * math.sqrt(AREA) / SHEET_MISMATCH
    swapped = worst_inl_sigma(z, x, 4, 6) * math.sqrt(AREA) / SHEET_MISMATCH
    lost = math.log2(normalized / (worst_inl_sigma(0.01, 0.01, 4, 6) * math.sqrt(AREA) / SHEET_MISMATCH))
    print(f"x {x} z {z}: {normalized:.2f} against {printed}, {lost:.3f} bits lost against {bits_lost}, "
          f"x and z swapped {swapped:.2f}")
    assert normalized == pytest.approx(printed, rel=2e-4)
    assert lost == pytest.approx(bits_lost, abs=0.005)
    assert abs(swapped / normalized - 1.0) > 0.2


# coarse resolutions other than 4 bits
SPLITS = [(3, 5), (5, 3), (4, 6)]
SHARE, IMPEDANCE = 0.2, 0.4


def paper_strings(coarse_bits, fine_bits, trials, seed):
    """Resistors with the sheet term alone, x = SHARE and z = IMPEDANCE over AREA, section resistance 1."""
    sections, units = 2**coarse_bits, 2**fine_bits
    generator = np.random.default_rng(seed)
    coarse_sigma = SHEET_MISMATCH / math.sqrt(SHARE * AREA / sections)
    fine_sigma = SHEET_MISMATCH / math.sqrt((1.0 - SHARE) * AREA / (sections * units))
    coarse = (1.0 + coarse_sigma * generator.standard_normal((trials, sections))) / IMPEDANCE
    fine = (1.0 + fine_sigma * generator.standard_normal((trials, sections, units))) / ((1.0 - IMPEDANCE) * units)
    return coarse, fine


def sampled_sigma(coarse_bits, fine_bits, fit, trials=10_000, chunk=2_000):
    # fit the samples here, apart from the model's endpoint_fit
    total = np.zeros(2 ** (coarse_bits + fine_bits) + 1)
    for seed in range(trials // chunk):
        inl = tap_inl(*paper_strings(coarse_bits, fine_bits, chunk, seed + 7))
        if fit is not None:
            first, last = fit
            codes = np.arange(inl.shape[1])
            line = inl[:, [first]] + (inl[:, [last]] - inl[:, [first]]) * (codes - first) / (last - first)
            inl = inl - line
        total += np.sum(inl**2, axis=0)
    return np.sqrt(total / trials)


@pytest.mark.parametrize("coarse_bits, fine_bits, fit", [
    (3, 5, None), (3, 5, FIT), (5, 3, None), (5, 3, FIT), (4, 6, None), (4, 6, (128, 1023)),
])
def test_inl_variance_matches_monte_carlo_at_other_splits(coarse_bits, fine_bits, fit):
    predicted = np.sqrt(inl_variance(SHARE, IMPEDANCE, AREA, coarse_bits, fine_bits, fit))
    sampled = sampled_sigma(coarse_bits, fine_bits, fit)
    codes = np.arange(fit[0] + 1, fit[1]) if fit else np.arange(1, predicted.size - 1)
    ratio = sampled[codes] / predicted[codes]
    worst_predicted, worst_sampled = worst(predicted[codes], codes), worst(sampled[codes], codes)
    print(f"{coarse_bits} + {fine_bits} fit {fit}: model {worst_predicted[1]:.4f} LSB at code {worst_predicted[0]}, "
          f"Monte Carlo {worst_sampled[1]:.4f} LSB at code {worst_sampled[0]}, ratio {ratio.min():.3f} to "
          f"{ratio.max():.3f}")
    assert worst_sampled[1] == pytest.approx(worst_predicted[1], rel=0.03)
    assert np.all(np.abs(ratio - 1.0) < 0.05)
    if fit is not None:
        assert np.all(predicted[list(fit)] < 1e-12)


# Hand sums at one tap m = p 2^n2 + q, no fit, x 0.2 and z 0.4, in units of a^2/A_TOT. With s = m 2^-n1 the
# coarse weights are 2^n2 - s (p sections), q - s (section p + 1) and -s (the rest), the fine weights sum
# to q (2^n2 - q) / 2^n2 in squares. Equation (5) gives 2^n1 (0.16/0.2 + 0.36/0.8) = 1.25 2^n1 a section,
# and a fine unit carries 2^n / 0.8.
#   3 + 5, tap 104 (p 3, q 8, s 13): 3 * 19^2 + 5^2 + 4 * 13^2 = 1784, so 10 * 1784 + 320 * 6 = 19760
#   5 + 3, tap 100 (p 12, q 4, s 3.125): 471.5, so 40 * 471.5 + 320 * 2 = 19500
#   4 + 6, tap 336 (p 5, q 16, s 21): 5 * 43^2 + 5^2 + 10 * 21^2 = 13680, so 20 * 13680 + 1280 * 12 = 288960
@pytest.mark.parametrize("coarse_bits, fine_bits, tap, units_of_variance", [
    (3, 5, 104, 19760.0), (5, 3, 100, 19500.0), (4, 6, 336, 288960.0),
])
def test_inl_variance_has_known_answer_at_one_tap(coarse_bits, fine_bits, tap, units_of_variance):
    value = inl_variance(SHARE, IMPEDANCE, AREA, coarse_bits, fine_bits)[tap]
    expected = units_of_variance * SHEET_MISMATCH**2 / AREA
    print(f"{coarse_bits} + {fine_bits} tap {tap}: {value:.6e} LSB^2 against {expected:.6e} by hand")
    assert value == pytest.approx(expected, rel=1e-12)


# endpoint fit by hand
def test_endpoint_fit_has_known_answer():
    # rising line k with +2 at the last tap, falling line 8 - k with +3 at the first tap, fit through 2 and 6
    codes = np.arange(9.0)
    weights = np.stack([codes, 8.0 - codes], axis=1)
    weights[6, 0] += 2.0
    weights[2, 1] += 3.0
    rising = [1.0, 0.5, 0.0, -0.5, -1.0, -1.5, 0.0, -2.5, -3.0]
    falling = [-4.5, -3.75, 0.0, -2.25, -1.5, -0.75, 0.0, 0.75, 1.5]
    fitted = endpoint_fit(weights, 2, 6)
    print("rising", fitted[:, 0].tolist())
    print("falling", fitted[:, 1].tolist())
    np.testing.assert_allclose(fitted[:, 0], rising, rtol=0, atol=1e-12)
    np.testing.assert_allclose(fitted[:, 1], falling, rtol=0, atol=1e-12)

    # a fit through the array's own ends leaves other values, so the answer above tells them apart
    ends = weights - weights[[0]] - (weights[[8]] - weights[[0]]) * codes[:, None] / 8.0
    print("through the ends", ends[:, 0].tolist())
    assert np.abs(ends[:, 0] - rising).max() > 0.5
    assert np.abs(ends[:, 1] - falling).max() > 0.5
