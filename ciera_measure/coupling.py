"""Time-variant equivalent resistance of a coupling switch and its phase-pull check.

R_eq follows the multicore oscillator thesis (Multicore Oscillators and IoT Transmitters),
Section 5.3.1, equation 5.15: g(t) is the switch's channel conductance at V_DS = 0 along the
node waveform, g_k its Fourier coefficients, and R_eq = 1/(g0 - |g2|).
"""

import math

import numpy as np

from ciera_measure.errors import MeasureError

# Samples per period when g(t) is resampled for its Fourier coefficients
POINTS_PER_PERIOD = 512


def switch_conductance(table_v, table_g):
    """Interpolating function g(v) from a DC table of channel conductance against terminal voltage.

    The table comes from a sweep of the same kit device with its gate at the line's level,
    both terminals at v and a small V_DS. A value outside the table's range raises MeasureError.
    """
    table_v = np.asarray(table_v, dtype=float)
    table_g = np.asarray(table_g, dtype=float)
    if table_v.ndim != 1 or table_v.shape != table_g.shape or table_v.size < 4:
        raise MeasureError("conductance table needs matching vectors of at least four points")
    if not (np.all(np.isfinite(table_v)) and np.all(np.isfinite(table_g))):
        raise MeasureError("conductance table holds a non-finite value")
    order = np.argsort(table_v)
    table_v, table_g = table_v[order], table_g[order]
    if np.any(np.diff(table_v) <= 0):
        raise MeasureError("conductance table repeats a voltage")
    scale = np.max(np.abs(table_g))
    if scale <= 0:
        raise MeasureError("the switch never conducts in the conductance table")
    if np.min(table_g) < -1e-3 * scale:
        raise MeasureError("conductance table holds a negative conductance")
    table_g = np.clip(table_g, 0.0, None)

    def g(v):
        v = np.asarray(v, dtype=float)
        if np.min(v) < table_v[0] or np.max(v) > table_v[-1]:
            raise MeasureError(f"node voltage {np.min(v):.3f} to {np.max(v):.3f} V leaves the "
                               f"conductance table {table_v[0]:.3f} to {table_v[-1]:.3f} V")
        return np.interp(v, table_v, table_g)

    return g


def conductance_coefficients(t, va, vb, table_v, table_g, f0):
    """(g0, |g2|) of the switch's conductance along the mean of its terminal waveforms.

    The last whole number of periods of 1/f0 in the record is used.
    """
    phase, _, _, conductance = _resampled(t, va, vb, table_v, table_g, f0)
    g0 = float(np.mean(conductance))
    g2 = float(abs(np.mean(conductance * np.exp(-2j * phase))))
    return g0, g2


def _resampled(t, va, vb, table_v, table_g, f0):
    """Uniform samples over the last whole periods: (phase grid, va, vb, g along the common voltage)."""
    t = np.asarray(t, dtype=float)
    va = np.asarray(va, dtype=float)
    vb = np.asarray(vb, dtype=float)
    if t.ndim != 1 or t.size < 8 or va.shape != t.shape or vb.shape != t.shape:
        raise MeasureError("waveforms and time must be matching vectors of at least eight points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(va)) and np.all(np.isfinite(vb))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasureError(f"frequency {f0!r} is not positive")
    periods = math.floor((t[-1] - t[0]) * f0 + 1e-6)
    if periods < 1:
        raise MeasureError("the record is shorter than one period")

    count = periods * POINTS_PER_PERIOD
    start = t[-1] - periods / f0
    grid = start + np.arange(count) / (count * f0 / periods)
    a = np.interp(grid, t, va)
    b = np.interp(grid, t, vb)
    phase = 2 * np.pi * f0 * (grid - start)
    if table_v is None:
        return phase, a, b, None
    g = switch_conductance(table_v, table_g)
    return phase, a, b, g(0.5 * (a + b))


def reff_ohm(t, va, vb, table_v, table_g, f0):
    """Resistance that the quasi-static switch shows to the phase difference, harmonics included.

    The ratio of the quadrature fundamental of va - vb to that of the current g(t) (va - vb),
    both taken against the common voltage's fundamental. For sinusoidal nodes it equals R_eq.
    Unlike R_eq, it keeps the harmonics of va - vb that the switch's own current raises on the
    tank nodes and that g1, g2 ... mix back to the fundamental.
    """
    phase, a, b, conductance = _resampled(t, va, vb, table_v, table_g, f0)
    carrier = np.exp(-1j * phase)
    common = np.mean(0.5 * (a + b) * carrier)
    if abs(common) == 0:
        raise MeasureError("the common voltage has no fundamental")
    unit = np.conj(common) / abs(common)
    voltage = np.imag(np.mean((a - b) * carrier) * unit)
    current = np.imag(np.mean(conductance * (a - b) * carrier) * unit)
    if voltage == 0 or current == 0 or (voltage > 0) != (current > 0):
        raise MeasureError("the two nodes have no quadrature difference to measure")
    return voltage / current


def req_ohm(t, va, vb, table_v, table_g, f0):
    """(R_eq, R_0): time-variant equivalent resistance 1/(g0 - |g2|) and 1/g0 for contrast."""
    g0, g2 = conductance_coefficients(t, va, vb, table_v, table_g, f0)
    if g0 <= 0 or g0 - g2 <= 0:
        raise MeasureError("the switch does not conduct along these waveforms")
    return 1.0 / (g0 - g2), 1.0 / g0


def fundamental(t, va, vb, f0):
    """(phase of vb against va in degrees, |va|, |vb|) at f0, over the last whole periods.

    The phase is positive when vb leads. Taken from the fundamental rather than from
    crossings, because the cores' unequal harmonics move the crossings of a pair that is
    only a few degrees apart by tenths of a degree.
    """
    phase, a, b, _ = _resampled(t, va, vb, None, None, f0)
    carrier = np.exp(-1j * phase)
    first = 2 * np.mean(a * carrier)
    second = 2 * np.mean(b * carrier)
    if abs(first) == 0 or abs(second) == 0:
        raise MeasureError("a waveform has no fundamental")
    return float(np.degrees(np.angle(second / first))), float(abs(first)), float(abs(second))


def rpull_ohm(phi_deg, f_free_a, f_free_b, f0, l_henry, amp_a=1.0, amp_b=1.0):
    """Coupling resistance implied by the phase pull of two detuned, locked cores.

    Each tank node holds C = 2/(w^2 L) at its own free-running frequency, for a differential
    inductance L. A resistance R between like nodes locks the pair at w, where the
    susceptances B(w) = (2/L)(w/w_free^2 - 1/w) of the two nodes take the quadrature
    currents (A_b/A_a) sin(phi)/R and -(A_a/A_b) sin(phi)/R. For a small detuning this is
    sin(phi) = R C dw0 with C at w. phi_deg is the phase of core b against core a
    (positive when b leads), and the faster core must lead.
    """
    values = [phi_deg, f_free_a, f_free_b, f0, l_henry, amp_a, amp_b]
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in values):
        raise MeasureError("phase-pull inputs must be finite numbers")
    if f0 <= 0 or l_henry <= 0 or f_free_a <= 0 or f_free_b <= 0:
        raise MeasureError("frequencies and inductance must be positive")
    if amp_a <= 0 or amp_b <= 0:
        raise MeasureError("amplitudes must be positive")
    if not 0 < abs(phi_deg) < 90:
        raise MeasureError(f"locked phase {phi_deg:.2f} deg gives no usable pull")
    if f_free_b == f_free_a:
        raise MeasureError("the free-running cores are not detuned")
    if (f_free_b > f_free_a) != (phi_deg > 0):
        raise MeasureError("the slower core leads, so the pair is not pulled by a resistance")
    w = 2 * math.pi * f0
    wa = 2 * math.pi * f_free_a
    wb = 2 * math.pi * f_free_b
    spread = 2 * w / l_henry * abs(1 / (wa * wa) - 1 / (wb * wb))
    ratio = amp_b / amp_a + amp_a / amp_b
    return math.sin(math.radians(abs(phi_deg))) * ratio / spread


def calibrated_pull_ohm(phi_deg, resistances, phases_deg):
    """Coupling resistance read from resistor-coupled pairs at the switch pair's locked phase.

    Each calibration pair runs at the same bank codes as the switch pair, coupled by a plain
    resistance R between like nodes, and locks at its own phase. For a small detuning
    sin(phi) = R C dw0, so R / sin(phi) is nearly constant; it is interpolated linearly in
    sin(phi), which keeps what the formula misses (the pulled cores' amplitude and the wide
    detuning) in the curve. The phase must lie inside the calibrated range, and sin(phi) must
    rise with R. Phases carry the sign of the pair's lead, which must be the same everywhere.
    """
    resistances = np.asarray(resistances, dtype=float)
    phases = np.asarray(phases_deg, dtype=float)
    if resistances.ndim != 1 or resistances.shape != phases.shape or resistances.size < 2:
        raise MeasureError("calibration needs matching lists of at least two points")
    finite = np.isfinite(np.concatenate([resistances, phases, [phi_deg]]))
    if not np.all(finite):
        raise MeasureError("calibration input holds a non-finite value")
    if np.any(resistances <= 0):
        raise MeasureError("calibration resistances must be positive")
    signs = np.sign(np.append(phases, phi_deg))
    if np.any(signs == 0) or np.any(signs != signs[0]):
        raise MeasureError("calibration and switch pairs do not lead the same way")
    if np.any(np.abs(phases) >= 90) or abs(phi_deg) >= 90:
        raise MeasureError("a locked phase of 90 degrees or more gives no usable pull")

    order = np.argsort(resistances)
    resistances = resistances[order]
    pulls = np.sin(np.radians(np.abs(phases[order])))
    if np.any(np.diff(resistances) <= 0):
        raise MeasureError("calibration repeats a resistance")
    if np.any(np.diff(pulls) <= 0):
        raise MeasureError("calibration phase does not rise with resistance")

    pull = math.sin(math.radians(abs(phi_deg)))
    if not pulls[0] <= pull <= pulls[-1]:
        raise MeasureError(f"phase {phi_deg:.2f} deg lies outside the calibrated range "
                           f"{np.degrees(np.arcsin(pulls[0])):.2f} to "
                           f"{np.degrees(np.arcsin(pulls[-1])):.2f} deg")
    return float(pull * np.interp(pull, pulls, resistances / pulls))
