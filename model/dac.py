"""Whole-DAC model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.linalg import cho_solve_banded, cholesky_banded
from scipy.optimize import least_squares

from measure.linearity import endpoint
from measure.waveform import MeasureError

CODES = 256
FIRST, LAST = 32, 255
TOLERANCE = 2.3e-3
MID_SCALE = 0.6
# buffer sweep ranges: the straight part, and the short sweep near ground that sets the knee and floor
LINEAR_FROM = 0.15
FLOOR_TO = 0.1
LOOPS = 30


class ModelError(ValueError):
    pass


def _vector(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or (size is not None and values.size != size):
        raise ModelError(f"{name} must be a list of {size or 'some'} numbers, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds values that are not numbers")
    return values


@dataclass(frozen=True)
class String:
    """Coarse resistors, each with its fine string across it, in series from VREFL, fed from vref through source.

    coarse holds one resistance a section and fine one row of unit resistances a section, from the bottom up.
    """

    coarse: np.ndarray
    fine: np.ndarray
    vref: float = 1.2
    source: float = 10.0

    def __post_init__(self):
        coarse = _vector("coarse resistances", self.coarse)
        fine = np.asarray(self.fine, dtype=float)
        if fine.ndim != 2 or fine.shape[0] != coarse.size or fine.shape[1] < 2:
            raise ModelError(f"fine resistances {fine.shape} do not give one string to each of {coarse.size} sections")
        for name, values in (("coarse", coarse), ("fine", fine)):
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ModelError(f"{name} resistances must be positive numbers")
        for name in ("vref", "source"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be a number of at least 0, got {value!r}")
        object.__setattr__(self, "coarse", coarse)
        object.__setattr__(self, "fine", fine)

    @property
    def taps(self):
        """Tap count, VREFH included."""
        return self.fine.size

    def _network(self):
        """Nodal conductance of taps 1 to VREFH, VREFL at ground and the source's resistance at VREFH."""
        sections, units = self.fine.shape
        conductance = np.zeros((self.taps + 1, self.taps + 1))

        def link(a, b, resistance):
            g = 1.0 / resistance
            conductance[[a, b], [a, b]] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

        for section in range(sections):
            bottom = section * units
            link(bottom, bottom + units, self.coarse[section])
            for unit in range(units):
                link(bottom + unit, bottom + unit + 1, self.fine[section, unit])
        if self.source > 0:
            conductance[self.taps, self.taps] += 1.0 / self.source
        return conductance[1:, 1:]

    def solve(self, currents, network=None):
        """Tap voltages for currents pushed into taps 1 to VREFH (columns for several cases)."""
        network = self._network() if network is None else network
        # the coarse links reach one fine string along, so the matrix is a band, solved without threads
        reach = self.fine.shape[1]
        band = np.zeros((reach + 1, network.shape[0]))
        for offset in range(reach + 1):
            band[reach - offset, offset:] = np.diagonal(network, offset)
        return cho_solve_banded((cholesky_banded(band), False), currents)

    def voltages(self):
        """Voltage of taps 0 to VREFH, tap 0 at VREFL (ground)."""
        if self.source == 0:
            raise ModelError("a string fed without a source resistance has no current to solve for")
        drive = np.zeros(self.taps)
        drive[-1] = self.vref / self.source
        return np.concatenate([[0.0], self.solve(drive)])

    def tap_resistance(self):
        """Thevenin resistance of taps 0 to VREFH, with the reference source at ground behind its resistance."""
        network = self._network()
        if self.source == 0:
            network = network[:-1, :-1]
        resistance = np.diag(self.solve(np.eye(network.shape[0]), network))
        return np.concatenate([[0.0], resistance, [0.0] if self.source == 0 else []])

    @classmethod
    def from_operating_points(cls, reference, test, test_tap, test_current, vref, source):
        """Unit resistances from the taps' voltages with the reference alone and with test currents alone.

        reference and test hold taps 0 to VREFH. The test currents flow into tap test_tap of every fine string. Each
        fine unit carries its string's current F in the first operating point, so unit j drops r_j F. In the second,
        the units below the test tap carry a and those above a - I, so I / F is the relative drop below the tap less
        that above it. The coarse resistor takes the rest of the string's current, (vref - VREFH) / source.
        """
        reference = _vector("taps with the reference", reference)
        test = _vector("taps with the test currents", test, reference.size)
        units = 2 * test_tap
        if units < 2 or (reference.size - 1) % units:
            raise ModelError(f"{reference.size - 1} steps do not make fine strings of {units} units")
        sections = (reference.size - 1) // units
        drop = np.diff(reference).reshape(sections, units)
        moved = np.diff(test).reshape(sections, units)
        if np.any(drop <= 0):
            raise ModelError("the taps with the reference do not rise at every step")
        share = moved[:, :test_tap].sum(axis=1) / drop[:, :test_tap].sum(axis=1) \
            - moved[:, test_tap:].sum(axis=1) / drop[:, test_tap:].sum(axis=1)
        if np.any(share <= 0):
            section = int(np.argmax(share <= 0))
            raise ModelError(f"the test current did not part the drops of fine string {section} at its test tap")
        fine_current = test_current / share
        current = (vref - reference[-1]) / source
        coarse_current = current - fine_current
        if np.any(coarse_current <= 0):
            section = int(np.argmax(coarse_current <= 0))
            raise ModelError(f"fine string {section} carries {fine_current[section]:.6g} A of the string's "
                             f"{current:.6g} A, leaving none for its coarse resistor")
        coarse = drop.sum(axis=1) / coarse_current
        return cls(coarse, drop / fine_current[:, None], vref, source)


@dataclass(frozen=True)
class Buffer:
    """Unity-gain buffer: offset, finite open-loop gain and an output floor near ground.

    Above the floor the output is linear, VL = m + offset + gain (VIN - m) about mid-scale m. The closed-loop gain
    is 1 - 1/A + 1/CMRR to first order: the finite open-loop gain A lowers it, and the input pair's common-mode
    error, which follows VIN in unity gain, raises it. The closed-loop sweep gives their sum alone.

    Near ground the output device is in triode and must still sink the second-stage current I2, so I2 = G VOUT with
    its conductance G = beta (VG - VT). The first stage lifts the gate as the output stays above VL by x = VOUT - VL,
    by A1 x at first, and by no more than its swing allows: A1 x / (1 + x / xmax). With the gate drive of the
    saturated device small against that lift,

        (VOUT - VL) (VOUT - floor) = knee^2,  knee^2 = I2 / (beta A1),  floor = knee^2 / xmax.

    Far above ground VOUT = VL + knee^2 / VL. At VL = 0 the output rests near knee, which is I2 R_on with R_on the
    device's on-resistance at the lift A1 knee that the first stage gives there, and however low the input, VOUT
    stays above floor, I2 R_on at the full swing of the first stage. knee and floor are fitted to the buffer's own
    sweep near ground: the device sits in weak inversion when saturated, where these strong-inversion figures are
    effective ones. Where the sweep shows no end to the first stage's swing, floor comes out as 0.
    """

    offset: float
    gain: float
    knee: float
    floor: float
    mid: float = MID_SCALE

    def __post_init__(self):
        for name in ("offset", "gain", "knee", "floor", "mid"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise ModelError(f"buffer {name} must be a number, got {value!r}")
            object.__setattr__(self, name, float(value))
        if not 0.5 < self.gain < 2.0:
            raise ModelError(f"closed-loop gain {self.gain:.6g} is not that of a follower")
        if self.knee < 0 or self.floor < 0:
            raise ModelError(f"knee ({self.knee:.6g} V) and floor ({self.floor:.6g} V) must not be negative")

    def linear(self, vin):
        return self.mid + self.offset + self.gain * (np.asarray(vin, dtype=float) - self.mid)

    def __call__(self, vin):
        # upper root of the quadratic in VOUT
        level = self.linear(vin)
        return (level + self.floor + np.sqrt((level - self.floor) ** 2 + 4 * self.knee**2)) / 2

    def lift(self, vout):
        """VOUT - VL that the equation gives at each output above the floor."""
        return self.knee**2 / (np.asarray(vout, dtype=float) - self.floor)

    def offset_at(self, vin=MID_SCALE):
        return float(self(vin)) - vin

    def gain_between(self, low, high):
        """Slope of the output between two inputs."""
        return (float(self(high)) - float(self(low))) / (high - low)

    @classmethod
    def from_sweep(cls, vin, vout, mid=MID_SCALE):
        """Offset and gain from a straight-line fit above LINEAR_FROM, knee and floor from the short sweep below
        FLOOR_TO.

        The knee's term is taken off the straight part before its fit, and the two fits are repeated until they
        agree.
        """
        table = BufferCurve(vin, vout)
        vin, vout = table.vin, table.vout
        straight = vin >= LINEAR_FROM
        short = vin <= FLOOR_TO
        if straight.sum() < 3 or short.sum() < 3:
            raise ModelError(f"the sweep needs 3 points below {FLOOR_TO} V and 3 above {LINEAR_FROM} V")
        lowest = float(vout.min())
        if lowest <= 0:
            raise ModelError("the buffer output is not positive over the whole sweep")
        found = cls(0.0, 1.0, 0.0, 0.0, mid)
        for _ in range(LOOPS):
            before = found
            gain, intercept = np.polyfit(vin[straight] - mid, vout[straight] - found.lift(vout[straight]), 1)

            # fit the knee's square, which the output follows smoothly down to no knee at all, in microvolts
            def miss(values):
                return 1e6 * (cls(intercept - mid, gain, math.sqrt(values[0]), values[1], mid)(vin[short])
                              - vout[short])

            start = [max(found.knee, 1e-3) ** 2, min(found.floor, lowest / 2)]
            bounds = ([0.0, 0.0], [(FLOOR_TO / 2) ** 2, lowest])
            knee, floor = least_squares(miss, start, bounds=bounds, x_scale=[1e-6, 1e-3], xtol=1e-12, ftol=1e-12,
                                        gtol=1e-12).x
            # a figure on its bound of zero lands a few hundred digits off it
            found = cls(intercept - mid, gain, round(math.sqrt(knee), 10), round(floor, 10), mid)
            if abs(found.offset - before.offset) < 1e-12 and abs(found.gain - before.gain) < 1e-12:
                return found
        raise ModelError(f"the buffer's straight part and knee did not agree after {LOOPS} fits")


@dataclass(frozen=True)
class BufferCurve:
    """VOUT against VIN of the buffer in unity gain, as a table from its DC sweep."""

    vin: np.ndarray
    vout: np.ndarray

    def __post_init__(self):
        vin = _vector("buffer input", self.vin)
        vout = _vector("buffer output", self.vout, vin.size)
        if vin.size < 4:
            raise ModelError(f"the buffer table has {vin.size} points")
        if np.any(np.diff(vin) <= 0):
            raise ModelError("the buffer input does not rise through the table")
        object.__setattr__(self, "vin", vin)
        object.__setattr__(self, "vout", vout)
        object.__setattr__(self, "_spline", CubicSpline(vin, vout))

    def __call__(self, vin):
        vin = np.asarray(vin, dtype=float)
        if np.any(vin < self.vin[0]) or np.any(vin > self.vin[-1]):
            raise ModelError(f"input {vin.min():.6g} to {vin.max():.6g} V lies outside the table "
                             f"({self.vin[0]:.6g} to {self.vin[-1]:.6g} V)")
        return self._spline(vin)

    def offset_at(self, vin=MID_SCALE):
        return float(self(vin)) - vin

    def gain_between(self, low, high):
        """Slope of the curve between two inputs."""
        return (float(self(high)) - float(self(low))) / (high - low)


@dataclass(frozen=True)
class Dynamics:
    """Closed-loop bandwidth and slew rates of the buffer with its load."""

    bandwidth: float
    slew_up: float
    slew_down: float

    def __post_init__(self):
        for name in ("bandwidth", "slew_up", "slew_down"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, got {value!r}")

    @property
    def tau(self):
        return 1.0 / (2.0 * math.pi * self.bandwidth)

    def _phases(self, start, end):
        """Step size, slew rate, the error left when the linear response takes over, and the time slewing."""
        size = abs(end - start)
        slew = self.slew_up if end > start else self.slew_down
        # slewing until the remaining error falls to slew * tau, where the linear response takes over
        linear = min(size, slew * self.tau)
        return size, slew, linear, (size - linear) / slew

    def step(self, time, start, end):
        """Output after a step from start to end at time 0: slewing, then one pole."""
        time = np.asarray(time, dtype=float)
        size, slew, linear, slewing = self._phases(start, end)
        error = np.where(time < slewing, size - slew * time, linear * np.exp(-(time - slewing) / self.tau))
        return end - math.copysign(1.0, end - start) * np.where(time < 0, size, error)

    def settle_time(self, start, end, tolerance=TOLERANCE):
        """Time from the step until the output stays within tolerance of its end."""
        size, slew, linear, slewing = self._phases(start, end)
        if size <= tolerance:
            return 0.0
        if linear <= tolerance:
            return (size - tolerance) / slew
        return slewing + self.tau * math.log(linear / tolerance)


@dataclass(frozen=True)
class Tree:
    """Path resistance of each code and the leakage current that flows out through it."""

    path_resistance: np.ndarray
    leakage: np.ndarray

    def __post_init__(self):
        resistance = _vector("path resistance", self.path_resistance, CODES)
        leakage = _vector("leakage", self.leakage, CODES)
        if np.any(resistance <= 0):
            raise ModelError("path resistance must be positive at every code")
        object.__setattr__(self, "path_resistance", resistance)
        object.__setattr__(self, "leakage", leakage)

    @classmethod
    def ideal(cls):
        return cls(np.ones(CODES), np.zeros(CODES))

    @classmethod
    def from_sweeps(cls, taps, open_circuit, loaded, test_current):
        """From the tree output with ideal taps, unloaded and with a test current pushed into it.

        The unloaded output sits off its tap by the leakage times the path resistance, and the test current raises
        it by the path resistance.
        """
        taps = _vector("ideal taps", taps, CODES)
        open_circuit = _vector("unloaded tree output", open_circuit, CODES)
        loaded = _vector("loaded tree output", loaded, CODES)
        resistance = (loaded - open_circuit) / test_current
        if np.any(resistance <= 0):
            code = int(np.argmax(resistance <= 0))
            raise ModelError(f"the test current did not raise the tree output at code {code}")
        return cls(resistance, (open_circuit - taps) / resistance)


@dataclass(frozen=True)
class Dac:
    """String taps, tree, buffer: VOUT of every code.

    taps holds the voltage of each code's tap, code 0 at VREFL; tap_resistance is each tap's Thevenin resistance in
    the string, through which the tree's leakage also flows. buffer is a Buffer or, as a cross-check, a BufferCurve.
    """

    taps: np.ndarray
    tap_resistance: np.ndarray
    tree: Tree
    buffer: object
    dynamics: Dynamics

    @classmethod
    def from_string(cls, string, tree, buffer, dynamics):
        """Taps and their resistance solved from the string's resistors."""
        if string.taps != CODES:
            raise ModelError(f"the string has {string.taps} taps, not {CODES}")
        return cls(string.voltages()[:CODES], string.tap_resistance()[:CODES], tree, buffer, dynamics)

    def __post_init__(self):
        object.__setattr__(self, "taps", _vector("taps", self.taps, CODES))
        resistance = _vector("tap resistance", self.tap_resistance, CODES)
        if np.any(resistance < 0):
            raise ModelError("tap resistance must not be negative")
        object.__setattr__(self, "tap_resistance", resistance)
        if not callable(self.buffer):
            raise ModelError(f"the buffer must map inputs to outputs, got {type(self.buffer).__name__}")
        if np.any(np.diff(self.taps) <= 0):
            code = int(np.argmax(np.diff(self.taps) <= 0)) + 1
            raise ModelError(f"the taps do not rise at code {code}")

    def vin(self):
        """Buffer input: the tap, moved by the leakage through the tap's and the path's resistance."""
        return self.taps + self.tree.leakage * (self.tree.path_resistance + self.tap_resistance)

    def vout(self):
        return self.buffer(self.vin())

    def offset(self, code=128):
        """VOUT less the buffer input at one code."""
        return float(self.vout()[code] - self.vin()[code])

    def step(self, time, start=64, end=128):
        vout = self.vout()
        return self.dynamics.step(time, vout[start], vout[end])

    def settle_time(self, start=64, end=128):
        vout = self.vout()
        return self.dynamics.settle_time(vout[start], vout[end])


def linearity(vout, first=FIRST, last=LAST):
    """Endpoint INL and DNL in LSB over codes first..last, each of the same length as the codes."""
    vout = _vector("output", vout)
    if not 0 <= first < last < vout.size:
        raise ModelError(f"codes {first} to {last} do not lie in the {vout.size} given")
    try:
        _, inl, steps = endpoint(vout[first:last + 1], first)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return inl, np.concatenate([[0.0], steps - 1.0])
