"""Dual-string variance model"""

import math
import numbers
from dataclasses import dataclass

import numpy as np

# kit rppd figures (resistors_mod.lib, r3_cmc), lengths in um
SHEET_RESISTANCE = 260.0
CONTACT_RESISTANCE = 35.0
ELECTRICAL_WIDTH_OFFSET = 0.012
MISMATCH_WIDTH_OFFSET = 0.006
SHEET_MISMATCH = 0.015
EDGE_MISMATCH = 0.01
MINIMUM_WIDTH = 0.5


# input checks
def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a real number, got {type(value).__name__} {value!r}")
    value = float(value)
    if math.isnan(value) or math.isinf(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _share(name, value):
    value = _number(name, value)
    if not 0.0 < value < 1.0:
        raise ValueError(f"{name} must lie strictly between 0 and 1, got {value}")
    return value


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer, got {type(value).__name__} {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


@dataclass(frozen=True)
class Unit:
    """One rppd instance, drawn width and length in um."""

    width: float
    length: float

    def __post_init__(self):
        width = _positive("unit width", self.width)
        length = _positive("unit length", self.length)
        if width < MINIMUM_WIDTH:
            raise ValueError(f"unit width {width} um is below the rppd minimum of {MINIMUM_WIDTH} um (Rppd.a)")
        object.__setattr__(self, "width", width)
        object.__setattr__(self, "length", length)

    @property
    def body(self):
        return SHEET_RESISTANCE * self.length / (self.width + ELECTRICAL_WIDTH_OFFSET)

    @property
    def heads(self):
        """Contact resistance of both ends, which the kit gives no mismatch."""
        return 2.0 * CONTACT_RESISTANCE / self.width

    @property
    def resistance(self):
        return self.body + self.heads

    @property
    def area(self):
        return self.width * self.length

    def sigma(self):
        """Relative sigma of the unit's resistance (sheet, width edge, length edge)."""
        mismatch_width = self.width + MISMATCH_WIDTH_OFFSET
        sheet = SHEET_MISMATCH / math.sqrt(self.length * mismatch_width)
        width_edge = EDGE_MISMATCH / math.sqrt(self.length) / (self.width + ELECTRICAL_WIDTH_OFFSET)
        length_edge = EDGE_MISMATCH / math.sqrt(mismatch_width) / self.length
        return self.body / self.resistance * math.sqrt(sheet**2 + width_edge**2 + length_edge**2)

    def kit_mean_shift(self):
        """Expected relative shift under the kit's gauss(1, 1, 1) draws.

        The kit draws every mismatch multiplier with mean 1, so each term sits
        one sigma off nominal on average (doc/notes/ladder-kit-mismatch.md).
        """
        mismatch_width = self.width + MISMATCH_WIDTH_OFFSET
        sheet = math.expm1(SHEET_MISMATCH / math.sqrt(self.length * mismatch_width))
        width_edge = EDGE_MISMATCH / math.sqrt(self.length) / (self.width + ELECTRICAL_WIDTH_OFFSET)
        length_edge = EDGE_MISMATCH / math.sqrt(mismatch_width) / self.length
        return self.body / self.resistance * (sheet - width_edge + length_edge)

    def matching_area(self):
        """Area that the sheet term alone would need for the same sigma."""
        return (SHEET_MISMATCH / self.sigma()) ** 2


# paper's equations in matching-area form
def section_variance(x, z, total_area, coarse_bits=4):
    """Equation (5): relative variance of one section RC || RFS."""
    x = _share("x", x)
    z = _share("z", z)
    total_area = _positive("total area", total_area)
    coarse_bits = _count("coarse bits", coarse_bits)
    return 2**coarse_bits * SHEET_MISMATCH**2 / total_area * (z**2 / x + (1.0 - z) ** 2 / (1.0 - x))


def fine_unit_variance(x, total_area, coarse_bits=4, fine_bits=4):
    """Relative variance of one fine unit, a^2 / A2 with A2 = (1 - x) A_TOT / 2^n."""
    x = _share("x", x)
    total_area = _positive("total area", total_area)
    bits = _count("coarse bits", coarse_bits) + _count("fine bits", fine_bits)
    return SHEET_MISMATCH**2 * 2**bits / ((1.0 - x) * total_area)


def tap_weights(coarse_bits=4, fine_bits=4):
    """Coefficients of equation (8), derived again.

    INL_m (LSB, ends at taps 0 and 2^n) for m = p 2^n2 + q is

        2^n2 sum(i<=p) e_i + q e_(p+1) + sum(j<=q) f_j - q 2^-n2 sum(j) f_j
            - (p 2^(n2-n1) + q 2^-n1) sum(i) e_i

    with e_i the relative error of section i and f_j that of fine unit j of
    section p+1. The printed equation (8) lost the minus signs of the
    exponents (2^n2 q where q 2^-n2 belongs) and writes 2^(n2-n1) q for
    q 2^-n1 in the last term. Returns (coarse, fine), of shapes
    (2^n + 1, 2^n1) and (2^n + 1, 2^n): row m holds the weights of tap m.
    """
    coarse_bits = _count("coarse bits", coarse_bits)
    fine_bits = _count("fine bits", fine_bits)
    sections, units = 2**coarse_bits, 2**fine_bits
    codes = sections * units
    coarse = np.zeros((codes + 1, sections))
    fine = np.zeros((codes + 1, codes))
    for m in range(codes + 1):
        p, q = divmod(m, units)
        share = p * units / sections + q / sections
        coarse[m, :] = -share
        coarse[m, :p] += units
        if p < sections:
            coarse[m, p] += q
            fine[m, p * units:(p + 1) * units] = -q / units
            fine[m, p * units:p * units + q] += 1.0
    return coarse, fine


def endpoint_fit(weights, first, last):
    """Weights of INL after an endpoint fit through taps first and last."""
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 2:
        raise ValueError(f"weights must be a table of taps by errors, not of {weights.ndim} dimensions")
    first = _count("first code", first, least=0)
    last = _count("last code", last, least=0)
    if not first < last < weights.shape[0]:
        raise ValueError(f"endpoint codes {first} and {last} must rise and lie within 0..{weights.shape[0] - 1}")
    codes = np.arange(weights.shape[0])[:, None]
    slope = (codes - first) / (last - first)
    return weights - (1.0 - slope) * weights[first] - slope * weights[last]


def inl_variance(x, z, total_area, coarse_bits=4, fine_bits=4, fit=None):
    """Equation (9) in LSB^2 for every tap 0..2^n, derived again.

    The section errors e_i carry sigma^2 from equation (5) and the fine unit
    errors f_j carry a^2 2^n / ((1 - x) A_TOT). The fine term adds to the
    coarse term: the printed equation (9) puts it inside the bracket that
    multiplies z^2/x + (1-z)^2/(1-x), which its own derivative (10) does not
    do. A section error and the fine units of the same section are correlated,
    but every tap's fine weights sum to zero, so the cross term vanishes.
    fit=(first, last) applies an endpoint fit through those two taps.
    """
    coarse, fine = tap_weights(coarse_bits, fine_bits)
    if fit is not None:
        first, last = fit
        coarse = endpoint_fit(coarse, first, last)
        fine = endpoint_fit(fine, first, last)
    sigma_section = section_variance(x, z, total_area, coarse_bits)
    sigma_fine = fine_unit_variance(x, total_area, coarse_bits, fine_bits)
    return sigma_section * np.sum(coarse**2, axis=1) + sigma_fine * np.sum(fine**2, axis=1)


def worst(values, codes=None):
    """Code and value of the largest entry."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("worst() needs a non-empty one-dimensional list of values")
    if np.isnan(values).any():
        raise ValueError("worst() got NaN among the values")
    codes = np.arange(values.size) if codes is None else np.asarray(codes)
    if codes.shape != values.shape:
        raise ValueError(f"{codes.size} codes for {values.size} values")
    index = int(np.argmax(values))
    return codes[index].item(), float(values[index])


@dataclass(frozen=True)
class DualString:
    """The kit-level string: fine and coarse units, coarse units per resistor.

    The paper has the sheet term alone. Here the edge terms and the contact
    heads enter through the matching area of each unit, so x is the coarse
    share of matching area. Equations (5) and (9) then hold unchanged, and the
    minimum stays at x = z. With the sheet term alone and no heads, x is the
    paper's share of drawn area.
    """

    fine: Unit
    coarse: Unit
    coarse_units: int
    coarse_bits: int = 4
    fine_bits: int = 4

    def __post_init__(self):
        for name in ("fine", "coarse"):
            if not isinstance(getattr(self, name), Unit):
                raise TypeError(f"{name} must be a Unit, got {type(getattr(self, name)).__name__}")
        _count("coarse units", self.coarse_units)
        _count("coarse bits", self.coarse_bits)
        _count("fine bits", self.fine_bits)

    @property
    def sections(self):
        return 2**self.coarse_bits

    @property
    def units(self):
        return 2**self.fine_bits

    @property
    def coarse_resistance(self):
        return self.coarse_units * self.coarse.resistance

    @property
    def fine_string_resistance(self):
        return self.units * self.fine.resistance

    @property
    def section_resistance(self):
        rc, rfs = self.coarse_resistance, self.fine_string_resistance
        return rc * rfs / (rc + rfs)

    @property
    def total_resistance(self):
        return self.sections * self.section_resistance

    @property
    def z(self):
        return self.section_resistance / self.coarse_resistance

    @property
    def coarse_matching_area(self):
        return self.coarse_units * self.coarse.matching_area()

    @property
    def fine_matching_area(self):
        return self.units * self.fine.matching_area()

    @property
    def total_area(self):
        """A_TOT in matching area over the whole string."""
        return self.sections * (self.coarse_matching_area + self.fine_matching_area)

    @property
    def x(self):
        return self.coarse_matching_area / (self.coarse_matching_area + self.fine_matching_area)

    @property
    def drawn_area(self):
        return self.sections * (self.coarse_units * self.coarse.area + self.units * self.fine.area)

    @property
    def drawn_x(self):
        coarse = self.coarse_units * self.coarse.area
        return coarse / (coarse + self.units * self.fine.area)

    def current(self, vref=1.2):
        return _positive("vref", vref) / self.total_resistance

    def section_sigma(self):
        return math.sqrt(section_variance(self.x, self.z, self.total_area, self.coarse_bits))

    def inl_sigma(self, fit=None):
        """INL sigma in LSB at every tap 0..2^n."""
        return np.sqrt(inl_variance(self.x, self.z, self.total_area, self.coarse_bits, self.fine_bits, fit))

    def tap_resistance(self):
        """Thevenin resistance of every tap 0..2^n with both references at ground."""
        sections, units = self.sections, self.units
        codes = sections * units
        conductance = np.zeros((codes + 1, codes + 1))

        def link(a, b, resistance):
            g = 1.0 / resistance
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

        for p in range(sections):
            link(p * units, (p + 1) * units, self.coarse_resistance)
            for q in range(units):
                link(p * units + q, p * units + q + 1, self.fine.resistance)
        inner = np.arange(1, codes)
        resistance = np.zeros(codes + 1)
        resistance[inner] = np.diag(np.linalg.inv(conductance[np.ix_(inner, inner)]))
        return resistance

    def draw(self, trials, seed, mean=0.0):
        """Unit resistances of a Monte Carlo drawn as the kit draws them.

        Every unit gets three normal numbers of mean `mean` and sigma 1, for
        the sheet (log-normal), the width edge and the length edge, and keeps
        its contact heads fixed. The kit itself draws with mean 1.
        """
        trials = _count("trials", trials)
        _count("seed", seed, least=0)
        mean = _number("mean", mean)
        generator = np.random.default_rng(seed)

        def units_of(unit, shape):
            sheet, width, length = generator.normal(mean, 1.0, size=(3, trials) + shape)
            mismatch_width = unit.width + MISMATCH_WIDTH_OFFSET
            sheet_factor = np.exp(SHEET_MISMATCH * sheet / math.sqrt(unit.length * mismatch_width))
            electrical_width = unit.width + ELECTRICAL_WIDTH_OFFSET + EDGE_MISMATCH * width / math.sqrt(unit.length)
            electrical_length = unit.length + EDGE_MISMATCH * length / math.sqrt(mismatch_width)
            body = SHEET_RESISTANCE * sheet_factor * electrical_length / electrical_width
            return body + unit.heads

        coarse = units_of(self.coarse, (self.sections, self.coarse_units))
        fine = units_of(self.fine, (self.sections, self.units))
        return coarse, fine

    def monte_carlo(self, trials, seed, fit=None, mean=0.0):
        """Exact tap voltages of drawn strings, INL in LSB (trials x taps 0..2^n)."""
        coarse, fine = self.draw(trials, seed, mean)
        return tap_inl(coarse.sum(axis=2), fine, fit)


def tap_inl(coarse, fine, fit=None):
    """INL in LSB of strings given coarse resistors (trials x sections) and fine units."""
    coarse = np.asarray(coarse, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if coarse.ndim != 2 or fine.ndim != 3 or fine.shape[:2] != coarse.shape:
        raise ValueError(f"coarse {coarse.shape} and fine {fine.shape} do not describe one string a trial")
    if not (np.isfinite(coarse).all() and np.isfinite(fine).all()) or (coarse <= 0).any() or (fine <= 0).any():
        raise ValueError("resistances must be finite and positive")
    trials, sections = coarse.shape
    units = fine.shape[2]
    fine_string = fine.sum(axis=2)
    section = coarse * fine_string / (coarse + fine_string)
    nodes = np.concatenate([np.zeros((trials, 1)), np.cumsum(section, axis=1)], axis=1) / section.sum(axis=1)[:, None]
    inside = np.concatenate([np.zeros((trials, sections, 1)), np.cumsum(fine, axis=2)], axis=2)
    inside = inside[:, :, :units] / fine_string[:, :, None]
    taps = nodes[:, :-1, None] + (nodes[:, 1:] - nodes[:, :-1])[:, :, None] * inside
    taps = np.concatenate([taps.reshape(trials, sections * units), np.ones((trials, 1))], axis=1)
    codes = np.arange(sections * units + 1)
    inl = taps * sections * units - codes
    if fit is not None:
        inl = endpoint_fit(inl.T, *fit).T
    return inl
