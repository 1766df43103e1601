"""Tuning range and code overlap of the four-core tuning bench.

The bench steps the bank code and VTUNE while the cores run. The plateaus are found from
the bench's own source nodes (b0s, b1s, b2s and vts), and the frequency of each is taken
from the last few nanoseconds before the next step.
"""

import os
import sys

import numpy as np

from ciera_measure.errors import MeasureError
from ciera_measure.raw import read_raw
from ciera_measure.waveform import frequency

BAND_LOW = 2.40e9
BAND_HIGH = 2.48e9
CODES = 8
LEVELS = 3

# measurement window, ending this long before the next step
WINDOW = 4e-9
GUARD = 0.2e-9

# A rise of VTUNE may raise the frequency by no more than this before the sweep counts as
# non-monotonic. It only absorbs the measurement's own scatter on the flat ends.
MONOTONIC_TOLERANCE = 2e-4

# the four cores must agree to this fraction, or they are not locked
LOCK_TOLERANCE = 1e-4


def plateaus(t, sources):
    """Intervals over which every source node holds still, as (start, stop) index pairs."""
    still = np.ones(t.size - 1, dtype=bool)
    for v in sources:
        span = max(float(np.ptp(v)), 1e-3)
        still &= np.abs(np.diff(v)) < 1e-4 * span
    runs = []
    start = None
    for i, flag in enumerate(still):
        if flag and start is None:
            start = i
        elif not flag and start is not None:
            runs.append((start, i))
            start = None
    if start is not None:
        runs.append((start, t.size - 1))
    return runs


def sweep(waves):
    """Frequency in Hz for every (code, level) of the bench, from the four cores."""
    t = waves["time"]
    bits = [waves[f"v(b{k}s)"] for k in range(3)]
    vtune = waves["v(vts)"]
    top = float(np.max(vtune))
    if top <= 0:
        raise MeasureError("VTUNE never rises")
    high = float(max(np.max(b) for b in bits))
    if high <= 0:
        raise MeasureError("the bank lines never rise")

    result = {}
    for lo, hi in plateaus(t, bits + [vtune]):
        if t[hi] - t[lo] < WINDOW + GUARD:
            continue
        code = sum(int(bits[k][hi] > 0.5 * high) << k for k in range(3))
        level = int(round(vtune[hi] / top * (LEVELS - 1)))
        if abs(vtune[hi] / top * (LEVELS - 1) - level) > 0.05:
            raise MeasureError(f"VTUNE at {vtune[hi]:.3f} V is not one of the {LEVELS} points")
        stop = t[hi] - GUARD
        freqs = [frequency(t, waves[f"v(p{c})"] - waves[f"v(n{c})"], stop - WINDOW, stop)
                 for c in range(4)]
        spread = (max(freqs) - min(freqs)) / np.mean(freqs)
        if spread > LOCK_TOLERANCE:
            raise MeasureError(f"cores disagree by {spread:.2e} at code {code}, point {level}: "
                               "not locked")
        if (code, level) in result:
            raise MeasureError(f"code {code}, point {level} appears twice")
        result[(code, level)] = float(np.mean(freqs))

    missing = [(c, j) for c in range(CODES) for j in range(LEVELS) if (c, j) not in result]
    if missing:
        raise MeasureError(f"{len(missing)} of {CODES * LEVELS} plateaus missing, "
                           f"first code {missing[0][0]} point {missing[0][1]}")
    return np.array([[result[(c, j)] for j in range(LEVELS)] for c in range(CODES)])


def check_monotonic(table):
    """Frequency must fall as VTUNE rises, at every code."""
    for code, row in enumerate(table):
        rises = np.diff(row) / row[:-1]
        if np.any(rises > MONOTONIC_TOLERANCE) or row[-1] >= row[0]:
            raise MeasureError(f"frequency is not monotonic in VTUNE at code {code}: "
                               + " ".join(f"{f / 1e9:.4f}" for f in row))


def overlap(table, band_low=BAND_LOW, band_high=BAND_HIGH):
    """Least overlap in Hz of adjacent codes where they meet inside the band.

    Code k covers [low_k, high_k]; code k + 1 sits lower. A junction is the interval
    between low_k and high_{k+1}, and it counts when it touches the band. When no junction
    does (one code spans the band), the nearest junction on either side counts instead.
    """
    low = table.min(axis=1)
    high = table.max(axis=1)
    order = np.argsort(-(low + high))
    low, high = low[order], high[order]
    values = []
    nearest = []
    for k in range(len(low) - 1):
        a, b = low[k], high[k + 1]
        value = b - a
        if max(a, b) >= band_low and min(a, b) <= band_high:
            values.append(value)
        else:
            gap = band_low - max(a, b) if max(a, b) < band_low else min(a, b) - band_high
            nearest.append((gap, value))
    if values:
        return min(values)
    if not nearest:
        raise MeasureError("fewer than two codes")
    nearest.sort()
    return min(value for _, value in nearest[:2])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_raw(os.path.join(folder, "tuning.raw"))
        table = sweep(waves)
        check_monotonic(table)
        gap = overlap(table)
    except MeasureError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    for code, row in enumerate(table):
        print(f"* code {code}: " + " ".join(f"{f / 1e9:.4f}" for f in row) + " GHz")
    print(f"f_low_ghz = {table.min() / 1e9:.4f}")
    print(f"f_high_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_mhz = {gap / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
