"""Phase-noise estimate: Leeson's equation with the coupling penalty and bandwidth of coupled cores.

Equations of the multicore oscillator thesis (Analysis and Design of High-Performance Low-Power
IoT Transmitters, and Ultra-Low-Noise Millimetre-Wave Oscillators in CMOS Technology): Leeson,
Chapter 4, equation 4.3; the phase-noise penalty of a frequency spread between coupled cores,
Chapter 5, equation 5.1; the offset up to which coupling lowers phase noise, equation 5.2.
Every figure here is an estimate, not a simulated phase noise.
"""

import math

import numpy as np

from ciera_measure import modelfit
from ciera_measure.errors import MeasureError

BOLTZMANN = 1.380649e-23

# Links of each mode: one core alone, cores 0 and 1, and the ring of four
LINKS = {1: (), 2: ((0, 1),), 4: ((0, 1), (1, 2), (2, 3), (3, 0))}


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value!r} must be a positive number")


def leeson_dbc(noise_factor, rp, amplitude, q, f0, offset, temp_k):
    """L(df) = 10 log10[k T F R_p / (A0^2 Q^2) (f0/df)^2] in dBc/Hz (equation 4.3).

    R_p is the tank's parallel resistance at resonance and A0 the amplitude across it, both
    differential, and Q the tank's quality factor.
    """
    _positive(noise_factor=noise_factor, rp=rp, amplitude=amplitude, q=q, f0=f0, offset=offset,
              temp_k=temp_k)
    if noise_factor < 1:
        raise MeasureError(f"noise factor {noise_factor:.3f} is below 1")
    ratio = BOLTZMANN * temp_k * noise_factor * rp / (amplitude * q) ** 2 * (f0 / offset) ** 2
    return 10 * math.log10(ratio)


def noise_factor(v, active_density, amplitude, rp, temp_k):
    """F = 1 + (active noise seen by the phase) / (4 k T / R_p).

    active_density is the differential noise current density (A^2/Hz) that the active devices
    inject into the tank with the pair held at differential voltage v. Along v = A cos(theta) it is
    weighted by the tank's impulse sensitivity, which goes as sin(theta).
    """
    _positive(amplitude=amplitude, rp=rp, temp_k=temp_k)
    active = modelfit.cycle_weighted(v, active_density, amplitude)
    if active < 0:
        raise MeasureError("negative noise density")
    return 1 + active / (4 * BOLTZMANN * temp_k / rp)


def coupling_penalty_db(rc, rt, q, spread):
    """Phase-noise penalty of a relative frequency spread between coupled cores (equation 5.1)."""
    _positive(rc=rc, rt=rt, q=q)
    if not math.isfinite(spread):
        raise MeasureError("frequency spread is not a number")
    return 30 * math.log10(1 + rc / rt * q * q * spread * spread)


def coupling_bandwidth_hz(rt, rc, q, f0):
    """Offset below which coupling lowers the phase noise (equation 5.2)."""
    _positive(rt=rt, rc=rc, q=q, f0=f0)
    return rt * f0 / (2 * rc * q)


def link_eigenvalues(cores):
    """Non-zero eigenvalues of the link graph's Laplacian for a mode of 1, 2 or 4 cores."""
    if cores not in LINKS:
        raise MeasureError(f"no coupling mode of {cores!r} cores")
    laplacian = np.zeros((cores, cores))
    for a, b in LINKS[cores]:
        laplacian[a, a] += 1
        laplacian[b, b] += 1
        laplacian[a, b] -= 1
        laplacian[b, a] -= 1
    values = np.sort(np.linalg.eigvalsh(laplacian))
    return values[1:]


def coupling_gain_db(cores, offset, bandwidth):
    """Phase noise of each of N coupled cores against one core alone, in dB (negative is better).

    The common phase of N cores carries 1/N of the noise of one. Each other mode of the link
    graph relaxes at its Laplacian eigenvalue over 2 times the bandwidth of equation 5.2, which
    for two cores is exactly that bandwidth, and above its corner it keeps the full noise.
    """
    _positive(offset=offset, bandwidth=bandwidth)
    share = 1.0
    for value in link_eigenvalues(cores):
        corner = value / 2 * bandwidth
        share += offset ** 2 / (offset ** 2 + corner ** 2)
    return 10 * math.log10(share / cores)
