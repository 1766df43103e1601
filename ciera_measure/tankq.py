"""Tank Q of the four cores from their differential impedance on the tankq bench."""

import numpy as np

from ciera_measure import bench
from ciera_measure.errors import MeasureError

CORES = 4

# points on the sweep needed for a peak and its two sides
MIN_POINTS = 5


def _vectors(f, z):
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < MIN_POINTS:
        raise MeasureError(f"impedance and frequency must be matching vectors of at least "
                           f"{MIN_POINTS} points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise MeasureError("impedance holds a non-finite value")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not rising")
    return f, np.abs(z)


def _peak(f, mag, k):
    """Frequency and height of the peak at sample k, refined by a parabola through three samples."""
    x = f[k - 1:k + 2] - f[k]
    a, b, c = np.polyfit(x, mag[k - 1:k + 2], 2)
    if a >= 0:
        return f[k], mag[k]
    vertex = -b / (2 * a)
    if not x[0] <= vertex <= x[2]:
        return f[k], mag[k]
    return f[k] + vertex, c - b * b / (4 * a)


def _crossing(f, mag, level, below, above):
    """Frequency between samples below and above at which mag passes level."""
    share = (level - mag[below]) / (mag[above] - mag[below])
    return f[below] + share * (f[above] - f[below])


def tank_q(f, z):
    """(Q, peak frequency, peak |Z|) of one tank, Q as f0 over the -3 dB bandwidth of |Z|."""
    f, mag = _vectors(f, z)
    k = int(np.argmax(mag))
    if k == 0 or k == f.size - 1:
        raise MeasureError(f"the peak of |Z| lies at the sweep's edge ({f[k]:.4g} Hz)")
    if mag[k] <= 0:
        raise MeasureError("the impedance is zero")
    f0, peak = _peak(f, mag, k)
    level = peak / np.sqrt(2)

    lower = np.nonzero(mag[:k] < level)[0]
    upper = np.nonzero(mag[k + 1:] < level)[0]
    if lower.size == 0:
        raise MeasureError(f"|Z| does not fall 3 dB below its peak under {f0:.4g} Hz in the sweep")
    if upper.size == 0:
        raise MeasureError(f"|Z| does not fall 3 dB below its peak over {f0:.4g} Hz in the sweep")
    below = lower[-1]
    above = k + 1 + upper[0]
    f_low = _crossing(f, mag, level, below, below + 1)
    f_high = _crossing(f, mag, level, above, above - 1)
    return float(f0 / (f_high - f_low)), float(f0), float(peak)


def core_impedance(waves, core):
    names = [f"z{core}_re", f"z{core}_im"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not in the raw file")
    return waves[names[0]] + 1j * waves[names[1]]


def weakest_tank(waves):
    """(Q, f0, R_p) of the core with the least Q."""
    if "hz" not in waves:
        raise MeasureError("hz not in the raw file")
    tanks = [tank_q(waves["hz"], core_impedance(waves, k)) for k in range(CORES)]
    return min(tanks, key=lambda tank: tank[0])


def body():
    waves = bench.load("tankq.raw")
    result = {}

    def weakest():
        if not result:
            result["tank"] = weakest_tank(waves)
        return result["tank"]

    figures = bench.Figures()
    figures.put("q_min", lambda: weakest()[0])
    figures.put("f0_ghz", lambda: weakest()[1] / 1e9)
    figures.put("rp_ohm", lambda: weakest()[2])
    figures.finish()


if __name__ == "__main__":
    bench.main(body)
