"""Block fits for the Verilog-A model: the pair's large-signal current and the tank's resonance."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from ciera_measure.errors import MeasureError

# Largest rms misfit of the pair's current, as a share of its peak
FIT_TOLERANCE = 0.02

# Phase samples over one cycle for the describing-function averages
CYCLE_POINTS = 720


def pair_current(v, i0, v0, g1, vk, m):
    """Differential current of the pair against differential voltage, as the model has it.

    A tanh limits the current to the tail's share, g1 keeps the tail's slight change with swing,
    and the denominator folds the current back where the tail runs out of headroom.
    """
    v = np.asarray(v, dtype=float)
    return -(i0 * np.tanh(v / v0) + g1 * v) / (1 + (v * v / (vk * vk)) ** m)


@dataclass(frozen=True)
class PairFit:
    i0: float
    v0: float
    g1: float
    vk: float
    m: float
    rms: float
    span: float

    def current(self, v):
        return pair_current(v, self.i0, self.v0, self.g1, self.vk, self.m)

    def slope(self):
        """Small-signal conductance at the balance point (negative)."""
        return -(self.i0 / self.v0 + self.g1)


def _vectors(x, y, least=8):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise MeasureError(f"need matching vectors of at least {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("input holds a non-finite value")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("input repeats a voltage")
    return x, y


def fit_pair(v, i):
    """Least-squares fit of pair_current to a DC sweep of the pair, both signs of v.

    A fit whose rms misfit exceeds FIT_TOLERANCE of the peak current raises MeasureError.
    """
    v, i = _vectors(v, i)
    span = float(min(-v[0], v[-1]))
    if span <= 0:
        raise MeasureError("the sweep does not cross zero differential voltage")
    peak = float(np.max(np.abs(i)))
    if peak <= 0:
        raise MeasureError("the pair carries no current")
    slope = float(np.interp(0.0, v, np.gradient(i, v)))
    if slope >= 0:
        raise MeasureError("the pair shows no negative conductance at balance")

    # start: tanh with the balance slope, fold-back past the sweep's largest current
    beyond = v[np.argmax(np.abs(i) * (v > 0))]
    start = np.array([peak, peak / -slope, 0.0, max(1.2 * span, 1.5 * beyond), 4.0])
    lower = np.array([1e-3 * peak, 1e-4 * span, -10 * peak / span, 0.2 * span, 1.0])
    upper = np.array([10 * peak, span, 10 * peak / span, 10 * span, 20.0])
    scale = np.array([peak, 0.1 * span, peak / span, span, 4.0])

    def misfit(p):
        return (pair_current(v, *p) - i) / peak

    result = optimize.least_squares(misfit, start, bounds=(lower, upper), x_scale=scale,
                                    max_nfev=2000)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or not np.isfinite(rms):
        raise MeasureError(f"the pair fit did not converge: {result.message}")
    if rms > FIT_TOLERANCE:
        raise MeasureError(f"the pair fit misses by {100 * rms:.2f} % rms of the peak current, "
                           f"over {100 * FIT_TOLERANCE:.0f} %")
    return PairFit(*map(float, result.x), rms=rms, span=span)


def _phase():
    return 2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS


def fundamental_current(fit, amplitude):
    """In-phase fundamental of the pair's current along v = A cos(theta)."""
    theta = _phase()
    return float(2 * np.mean(fit.current(amplitude * np.cos(theta)) * np.cos(theta)))


def steady_amplitude(fit, rp):
    """Describing-function amplitude at which the pair's fundamental current feeds exactly R_p.

    The amplitude must lie inside the swept range, where the fit holds.
    """
    if not (math.isfinite(rp) and rp > 0):
        raise MeasureError(f"tank resistance {rp!r} is not positive")

    def balance(amplitude):
        return -fundamental_current(fit, amplitude) / amplitude - 1 / rp

    small = 1e-4 * fit.span
    if balance(small) <= 0:
        raise MeasureError("the fitted pair cannot start the tank")
    if balance(fit.span) >= 0:
        raise MeasureError("the fitted pair does not limit inside the swept range")
    return float(optimize.brentq(balance, small, fit.span, xtol=1e-9))


def cycle_weighted(v, values, amplitude):
    """2 <x(A cos theta) sin^2 theta> over a cycle, for x tabulated against |v|.

    This is the share of a quasi-static, voltage-dependent quantity that acts on the quadrature
    of the oscillation: the effective capacitance of a nonlinear capacitor, or the effective
    density of a cyclostationary noise current weighted by the tank's impulse sensitivity.
    """
    v, values = _vectors(np.abs(v), values, least=2)
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"amplitude {amplitude!r} is not positive")
    if v[0] > 1e-9 or amplitude > v[-1] * (1 + 1e-9):
        raise MeasureError(f"amplitude {amplitude:.3f} V leaves the table 0 to {v[-1]:.3f} V")
    theta = _phase()
    x = np.interp(np.abs(amplitude * np.cos(theta)), v, values)
    return float(2 * np.mean(x * np.sin(theta) ** 2))


def resonance(f, y):
    """(frequency, conductance) where the susceptance of admittance y crosses zero rising."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 3:
        raise MeasureError("admittance and frequency must be matching vectors of at least three points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasureError("admittance holds a non-finite value")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not rising")
    b = y.imag
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasureError(f"{rising.size} resonances in {f[0]:.4g} to {f[-1]:.4g} Hz, one needed")
    k = rising[0]
    share = b[k] / (b[k] - b[k + 1])
    f0 = f[k] + share * (f[k + 1] - f[k])
    g = y.real[k] + share * (y.real[k + 1] - y.real[k])
    return float(f0), float(g)


def parallel_inductance(f, y, f0):
    """Inductance of a coil's parallel equivalent at f0, from its admittance."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 2 or not f[0] <= f0 <= f[-1]:
        raise MeasureError("coil admittance does not cover the resonance")
    if not np.all(np.isfinite(y)):
        raise MeasureError("coil admittance holds a non-finite value")
    b = float(np.interp(f0, f, y.imag))
    if b >= 0:
        raise MeasureError("the coil is not inductive at the resonance")
    return -1 / (2 * np.pi * f0 * b)
