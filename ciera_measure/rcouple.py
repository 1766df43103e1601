"""Post script of the rcouple bench: R_eq of the coupling switch against a calibrated phase pull."""

import os
import sys

import numpy as np

from ciera_measure.coupling import (calibrated_pull_ohm, conductance_coefficients, fundamental,
                                    reff_ohm, rpull_ohm)
from ciera_measure.errors import MeasureError
from ciera_measure.raw import read_raw
from ciera_measure.waveform import amplitude, frequency

# Differential inductance of ciera_ind
L_DIFF = 2.5e-9

# Measurement window: the last 10 ns of the transient
WINDOW = 10e-9

# Voltage between the table device's terminals in the DC sweep
TABLE_VDS = 1e-3

# The pair counts as locked when its two frequencies agree to this fraction
LOCK_TOLERANCE = 2e-5

# Largest change of amplitude between the window's halves for a settled run
SETTLE_TOLERANCE = 0.01

# Resistor-coupled pairs of the calibration, in the deck's order
CALIBRATION_PAIRS = ("1", "2", "3")


def conductance_table(sweep):
    """Channel conductance of the table device against its common terminal voltage."""
    voltage = sweep["v(swc)"]
    current = -0.5 * (sweep["i(vswd)"] + sweep["i(vsws)"])
    return voltage, current / TABLE_VDS


def settled_amplitude(t, v, start, stop):
    middle = 0.5 * (start + stop)
    first = amplitude(t, v, start, middle)
    second = amplitude(t, v, middle, stop)
    if abs(second - first) > SETTLE_TOLERANCE * second:
        raise MeasureError(f"amplitude still moves from {first:.4f} to {second:.4f} V")
    return amplitude(t, v, start, stop)


def locked_pair(t, waves, suffix, start, stop):
    """Locked frequency, phase of b against a, and single-ended amplitudes of one pair."""
    diff_a = waves["pa" + suffix] - waves["na" + suffix]
    diff_b = waves["pb" + suffix] - waves["nb" + suffix]
    f_a = frequency(t, diff_a, start, stop)
    f_b = frequency(t, diff_b, start, stop)
    if abs(f_a - f_b) > LOCK_TOLERANCE * f_a:
        name = f"calibration pair {suffix}" if suffix else "the switch pair"
        raise MeasureError(f"{name} is not locked ({f_a:.6e} against {f_b:.6e} Hz)")
    f0 = 0.5 * (f_a + f_b)
    keep = t >= start
    phase, fund_a, fund_b = fundamental(t[keep], diff_a[keep], diff_b[keep], f0)
    amp_a = 0.5 * (settled_amplitude(t, waves["pa" + suffix], start, stop)
                   + settled_amplitude(t, waves["na" + suffix], start, stop))
    amp_b = 0.5 * (settled_amplitude(t, waves["pb" + suffix], start, stop)
                   + settled_amplitude(t, waves["nb" + suffix], start, stop))
    return {"f0": f0, "phase": phase, "fund_a": fund_a, "fund_b": fund_b,
            "amp_a": amp_a, "amp_b": amp_b}


def measure(folder):
    waves = read_raw(os.path.join(folder, "rcouple_tran.raw"))
    sweep = read_raw(os.path.join(folder, "rcouple_dc.raw"))
    resistances = read_raw(os.path.join(folder, "rcouple_cal.raw"))["resistance"]
    if resistances.size != len(CALIBRATION_PAIRS):
        raise MeasureError(f"{resistances.size} calibration resistances against "
                           f"{len(CALIBRATION_PAIRS)} pairs")
    t = waves["time"]
    stop = t[-1]
    start = stop - WINDOW
    if start < 0.5 * stop:
        raise MeasureError("the transient is too short for a settled window")
    keep = t >= start

    # switch pair
    pair = locked_pair(t, waves, "", start, stop)
    f0 = pair["f0"]

    # free-running copies
    f_free_a = frequency(t, waves["pfa"] - waves["nfa"], start, stop)
    f_free_b = frequency(t, waves["pfb"] - waves["nfb"], start, stop)

    # switch conductance along the pair's own waveforms, P and N switches averaged
    table_v, table_g = conductance_table(sweep)
    sides = (("pa", "pb"), ("na", "nb"))
    coefficients = [
        conductance_coefficients(t[keep], waves[a][keep], waves[b][keep], table_v, table_g, f0)
        for a, b in sides
    ]
    r_full = 1.0 / np.mean([
        1.0 / reff_ohm(t[keep], waves[a][keep], waves[b][keep], table_v, table_g, f0)
        for a, b in sides
    ])
    g0 = np.mean([c[0] for c in coefficients])
    g2 = np.mean([c[1] for c in coefficients])
    if g0 <= 0 or g0 - g2 <= 0:
        raise MeasureError("the switch does not conduct along the pair's waveforms")
    r_eq = 1.0 / (g0 - g2)

    # resistor-coupled pairs
    calibration = [locked_pair(t, waves, suffix, start, stop) for suffix in CALIBRATION_PAIRS]
    cal_phases = [point["phase"] for point in calibration]
    r_pull = calibrated_pull_ohm(pair["phase"], resistances, cal_phases)

    # uncalibrated formula, on the switch pair and on the middle resistor
    r_formula = rpull_ohm(pair["phase"], f_free_a, f_free_b, f0, L_DIFF,
                          pair["fund_a"], pair["fund_b"])
    middle = calibration[1]
    r_formula_cal = rpull_ohm(middle["phase"], f_free_a, f_free_b, middle["f0"], L_DIFF,
                              middle["fund_a"], middle["fund_b"])

    # The row judges reff_ohm. Equation 5.15 takes the node difference as a pure sideband of
    # the fundamental, but the switch's own current raises 2 f0 and 3 f0 differences on the
    # tanks that g(t) mixes back, and R_eq then reads up to 19 % low against the calibrated pull.
    figures = {
        "req_ohm": r_eq,
        "r0_ohm": 1.0 / g0,
        "reff_ohm": r_full,
        "rpull_ohm": r_pull,
        "agree_pct": abs(r_full - r_pull) / r_pull * 100.0,
        "agree_req_pct": abs(r_eq - r_pull) / r_pull * 100.0,
        "phase_deg": pair["phase"],
        "amp_a_mv": pair["amp_a"] * 1e3,
        "amp_b_mv": pair["amp_b"] * 1e3,
        "rformula_ohm": r_formula,
        "formula_bias_pct": (r_formula_cal / resistances[1] - 1.0) * 100.0,
        "detune_pct": (f_free_b - f_free_a) / f0 * 100.0,
    }
    # The switch pair runs below the resistor pairs at the same phase, because the switch's
    # channel loads both of its nodes while it conducts. This shift is printed, not corrected.
    order = np.argsort(np.abs(cal_phases))
    cal_f = np.array([point["f0"] for point in calibration])[order]
    reference = np.interp(abs(pair["phase"]), np.abs(cal_phases)[order], cal_f)
    figures["load_shift_ppm"] = (f0 / reference - 1.0) * 1e6
    for suffix, resistance, point in zip(CALIBRATION_PAIRS, resistances, calibration):
        figures[f"cal{suffix}_ohm"] = float(resistance)
        figures[f"cal{suffix}_phase_deg"] = point["phase"]
        figures[f"cal{suffix}_amp_mv"] = 0.5 * (point["amp_a"] + point["amp_b"]) * 1e3
        figures[f"cal{suffix}_f_ppm"] = (point["f0"] / f0 - 1.0) * 1e6
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rcouple: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"rcouple: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
