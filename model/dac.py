"""Whole-DAC model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from measure.linearity import endpoint
from measure.waveform import MeasureError

CODES = 256
FIRST, LAST = 32, 255
TOLERANCE = 2.3e-3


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

    def offset(self, vin=0.6):
        return float(self(vin)) - vin

    def gain(self, low, high):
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
    the string, through which the tree's leakage also flows.
    """

    taps: np.ndarray
    tap_resistance: np.ndarray
    tree: Tree
    buffer: BufferCurve
    dynamics: Dynamics

    def __post_init__(self):
        object.__setattr__(self, "taps", _vector("taps", self.taps, CODES))
        resistance = _vector("tap resistance", self.tap_resistance, CODES)
        if np.any(resistance < 0):
            raise ModelError("tap resistance must not be negative")
        object.__setattr__(self, "tap_resistance", resistance)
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
