import math

import numpy as np
import pytest

from ciera_measure import MeasureError, rcouple
from ciera_measure.coupling import (calibrated_pull_ohm, fundamental, reff_ohm, req_ohm, rpull_ohm,
                                    switch_conductance)

F0 = 2.44e9
TABLE_V = np.linspace(0.0, 2.0, 2001)


def square_law(c=0.2, centre=1.0):
    # g = c (V - centre)^2: along centre + A cos(wt), g0 = c A^2/2 and g2 = c A^2/4
    return TABLE_V, c * (TABLE_V - centre) ** 2


def pair(phi_deg=0.0, amp=0.5, periods=20.3, centre=1.0):
    t = np.linspace(0, periods / F0, 40000)
    half = math.radians(phi_deg) / 2
    va = centre + amp * np.cos(2 * np.pi * F0 * t + half)
    vb = centre + amp * np.cos(2 * np.pi * F0 * t - half)
    return t, va, vb


def test_constant_conductance():
    t, va, vb = pair()
    r_eq, r_0 = req_ohm(t, va, vb, TABLE_V, np.full_like(TABLE_V, 0.02), F0)
    assert r_eq == pytest.approx(50.0, rel=1e-6)
    assert r_0 == pytest.approx(50.0, rel=1e-6)


def test_square_law_gives_twice_r0():
    t, va, vb = pair(amp=0.5)
    r_eq, r_0 = req_ohm(t, va, vb, *square_law(), F0)
    assert r_0 == pytest.approx(2 / (0.2 * 0.25), rel=1e-4)
    assert r_eq == pytest.approx(4 / (0.2 * 0.25), rel=1e-4)


@pytest.mark.parametrize("phi", [20.0, -20.0])
def test_uses_the_common_voltage(phi):
    t, va, vb = pair(phi_deg=phi, amp=0.5)
    r_eq, _ = req_ohm(t, va, vb, *square_law(), F0)
    common = 0.5 * math.cos(math.radians(phi) / 2)
    assert r_eq == pytest.approx(4 / (0.2 * common ** 2), rel=1e-4)


@pytest.mark.parametrize("phi", [20.0, -20.0])
def test_reff_equals_req_on_sinusoids(phi):
    t, va, vb = pair(phi_deg=phi, amp=0.5)
    assert reff_ohm(t, va, vb, *square_law(), F0) == pytest.approx(
        req_ohm(t, va, vb, *square_law(), F0)[0], rel=1e-4)


@pytest.mark.parametrize("second", [0.02, -0.02])
def test_reff_mixes_the_second_harmonic(second):
    # g = a - b (V - 1) along 1 + A cos(wt) has g1 = -bA/2, and a 2w part E sin(2wt) of
    # va - vb adds -bAE/2 to the quadrature current: R = D / (a D - b A E / 2)
    a, b, amp, depth = 0.04, 0.03, 0.5, 0.06
    t = np.linspace(0, 20 / F0, 40000)
    w = 2 * np.pi * F0
    common = 1.0 + amp * np.cos(w * t)
    diff = depth * np.sin(w * t) + second * np.sin(2 * w * t)
    table_g = a - b * (TABLE_V - 1.0)
    expected = depth / (a * depth - b * amp * second / 2)
    assert reff_ohm(t, common + diff / 2, common - diff / 2, TABLE_V, table_g, F0) == pytest.approx(
        expected, rel=1e-3)
    assert req_ohm(t, common + diff / 2, common - diff / 2, TABLE_V, table_g, F0)[0] == pytest.approx(
        1 / a, rel=1e-3)


def test_switch_conductance_interpolates_and_refuses_range():
    g = switch_conductance([0.0, 1.0, 2.0, 3.0], [0.3, 0.1, 0.0, 0.0])
    assert g(0.5) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        g(3.5)


@pytest.mark.parametrize("table", [
    ([0.0, 1.0, 2.0], [0.1, 0.1, 0.1]),
    ([0.0, 1.0, 1.0, 2.0], [0.1, 0.1, 0.1, 0.1]),
    ([0.0, 1.0, 2.0, 3.0], [0.1, -0.1, 0.1, 0.1]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, 0.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.1, np.nan, 0.1, 0.1]),
    ([0.0, 1.0, 2.0, 3.0], [0.1, 0.1, 0.1]),
])
def test_bad_table_fails(table):
    with pytest.raises(MeasureError):
        switch_conductance(*table)


def test_bad_waveforms_fail():
    t, va, vb = pair()
    table = square_law()
    with pytest.raises(MeasureError):
        req_ohm(t[:100], va[:100], vb[:100], *table, F0)
    with pytest.raises(MeasureError):
        req_ohm(t, np.where(t > 1e-9, np.nan, va), vb, *table, F0)
    with pytest.raises(MeasureError):
        req_ohm(t, va + 1.5, vb + 1.5, *table, F0)
    with pytest.raises(MeasureError):
        req_ohm(t, va, vb[:-1], *table, F0)


def pull_case(r=150.0, l_henry=2.5e-9, detune=60e6):
    w0 = 2 * math.pi * F0
    c_node = 2 / (w0 * w0 * l_henry)
    return math.degrees(math.asin(r * c_node * 2 * math.pi * detune))


def test_rpull_both_orders():
    phi = pull_case()
    # 60 and 120 MHz in 2.44 GHz are narrow, so the small-detuning case holds to 0.3%
    assert rpull_ohm(phi, F0 - 30e6, F0 + 30e6, F0, 2.5e-9) == pytest.approx(150.0, rel=1e-3)
    assert rpull_ohm(-phi, F0 + 30e6, F0 - 30e6, F0, 2.5e-9) == pytest.approx(150.0, rel=1e-3)
    # twice the detuning at the same phase is half the resistance
    assert rpull_ohm(phi, F0 - 60e6, F0 + 60e6, F0, 2.5e-9) == pytest.approx(75.0, rel=3e-3)


def test_rpull_wide_detuning():
    # 2.30 and 2.60 GHz free, locked at 2.40 GHz, 2.5 nH: the node susceptances differ by
    # (2 w / L)(1/wa^2 - 1/wb^2) = 12.56 mS, so 40 ohm gives sin(phi) = 40 * 12.56 mS / 2
    wa, wb, w = (2 * math.pi * f for f in (2.30e9, 2.60e9, 2.40e9))
    spread = 2 * w / 2.5e-9 * (1 / wa ** 2 - 1 / wb ** 2)
    assert spread == pytest.approx(12.56e-3, rel=1e-3)
    phi = math.degrees(math.asin(40.0 * spread / 2))
    assert rpull_ohm(phi, 2.30e9, 2.60e9, 2.40e9, 2.5e-9) == pytest.approx(40.0, rel=1e-9)
    assert rpull_ohm(-phi, 2.60e9, 2.30e9, 2.40e9, 2.5e-9) == pytest.approx(40.0, rel=1e-9)
    # the small-detuning form with C at the locked frequency reads 5.3% low here
    w0 = 2 * math.pi * 2.40e9
    c_node = 2 / (w0 * w0 * 2.5e-9)
    narrow = math.sin(math.radians(phi)) / (c_node * (wb - wa))
    assert narrow / 40.0 == pytest.approx(0.947, abs=1e-3)


@pytest.mark.parametrize("amps", [(1.0, 0.8), (0.8, 1.0)])
def test_rpull_unequal_amplitudes(amps):
    # the quadrature currents scale as A_b/A_a and A_a/A_b, whose sum is 2.05 for a 4:5 ratio
    phi = pull_case()
    r = rpull_ohm(phi, F0 - 30e6, F0 + 30e6, F0, 2.5e-9, *amps)
    assert r == pytest.approx(150.0 * 2.05 / 2, rel=1e-3)


@pytest.mark.parametrize("args", [
    (-10.0, F0 - 30e6, F0 + 30e6, F0, 2.5e-9),
    (10.0, F0 + 30e6, F0 - 30e6, F0, 2.5e-9),
    (0.0, F0 - 30e6, F0 + 30e6, F0, 2.5e-9),
    (10.0, F0, F0, F0, 2.5e-9),
    (95.0, F0 - 30e6, F0 + 30e6, F0, 2.5e-9),
    (10.0, F0 - 30e6, F0 + 30e6, F0, 0.0),
    (10.0, F0 - 30e6, F0 + 30e6, F0, 2.5e-9, 0.0, 1.0),
    (10.0, F0 - 30e6, F0 + 30e6, F0, 2.5e-9, 1.0, -1.0),
    (float("nan"), F0 - 30e6, F0 + 30e6, F0, 2.5e-9),
])
def test_rpull_refuses(args):
    with pytest.raises(MeasureError):
        rpull_ohm(*args)


CAL_OHM = [24.0, 40.0, 64.0]


def cal_phase(r, curve=0.0):
    # sin(phi) = R / 230 ohm, bent upward by a fraction R / curve when curve is set
    bend = 1 + r / curve if curve else 1.0
    return math.degrees(math.asin(r / 230.0 * bend))


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_calibrated_pull_on_a_linear_law(order):
    phases = [cal_phase(r) for r in CAL_OHM]
    resistances = np.array(CAL_OHM)[order]
    phases = np.array(phases)[order]
    for r in (50.0, 30.0, 64.0):
        assert calibrated_pull_ohm(cal_phase(r), resistances, phases) == pytest.approx(r, rel=1e-9)


def test_calibrated_pull_follows_a_bent_curve():
    # a 16 % bend over the range, which the formula alone would read as 1/(1 + R/400)
    phases = [cal_phase(r, curve=400.0) for r in CAL_OHM]
    for r in (30.0, 50.0, 60.0):
        assert calibrated_pull_ohm(cal_phase(r, curve=400.0), CAL_OHM, phases) == pytest.approx(
            r, rel=2e-3)


def test_calibrated_pull_when_core_a_leads():
    phases = [-cal_phase(r) for r in CAL_OHM]
    assert calibrated_pull_ohm(-cal_phase(50.0), CAL_OHM, phases) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("phi, resistances, phases", [
    (10.0, [40.0], [10.0]),
    (10.0, [24.0, 40.0], [6.0, 10.0, 16.0]),
    (5.0, CAL_OHM, [6.0, 10.0, 16.0]),
    (17.0, CAL_OHM, [6.0, 10.0, 16.0]),
    (10.0, CAL_OHM, [6.0, 16.0, 10.0]),
    (10.0, [24.0, 40.0, 40.0], [6.0, 10.0, 16.0]),
    (10.0, [0.0, 40.0, 64.0], [6.0, 10.0, 16.0]),
    (10.0, CAL_OHM, [6.0, -10.0, 16.0]),
    (-10.0, CAL_OHM, [6.0, 10.0, 16.0]),
    (10.0, CAL_OHM, [6.0, 10.0, 95.0]),
    (float("nan"), CAL_OHM, [6.0, 10.0, 16.0]),
    (10.0, [24.0, float("nan"), 64.0], [6.0, 10.0, 16.0]),
    (10.0, CAL_OHM, [6.0, float("inf"), 16.0]),
])
def test_calibrated_pull_refuses(phi, resistances, phases):
    with pytest.raises(MeasureError):
        calibrated_pull_ohm(phi, resistances, phases)


@pytest.mark.parametrize("phi", [12.0, -12.0])
def test_fundamental_phase_ignores_harmonics(phi):
    # a third harmonic of 3% on one core only moves its crossings by about a degree
    t = np.linspace(0, 20.3 / F0, 40000)
    w = 2 * np.pi * F0
    va = 0.5 * np.cos(w * t) + 0.015 * np.sin(3 * w * t)
    vb = 0.4 * np.cos(w * t + math.radians(phi))
    phase, amp_a, amp_b = fundamental(t, va, vb, F0)
    assert phase == pytest.approx(phi, abs=1e-3)
    assert amp_a == pytest.approx(0.5, rel=1e-4)
    assert amp_b == pytest.approx(0.4, rel=1e-4)
    swapped, amp_b2, amp_a2 = fundamental(t, vb, va, F0)
    assert swapped == pytest.approx(-phi, abs=1e-3)
    assert (amp_a2, amp_b2) == pytest.approx((0.5, 0.4), rel=1e-4)


def test_fundamental_refuses_garbled_input():
    t = np.linspace(0, 20.3 / F0, 40000)
    va = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError):
        fundamental(t, va, np.zeros_like(va), F0)
    with pytest.raises(MeasureError):
        fundamental(t, np.where(t > 1e-9, np.nan, va), va, F0)
    with pytest.raises(MeasureError):
        fundamental(t[:4], va[:4], va[:4], F0)
    with pytest.raises(MeasureError):
        fundamental(t, va, va, -F0)


def test_post_script_fails_without_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rcouple.main() == 1
    assert capsys.readouterr().out == ""
    (tmp_path / "rcouple_tran.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    (tmp_path / "rcouple_dc.raw").write_bytes(b"")
    assert rcouple.main() == 1
    assert capsys.readouterr().out == ""


def write_raw(path, names, columns):
    table = np.column_stack(columns)
    head = ["Title: synthetic", "Plotname: synthetic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    head.append("Binary:")
    path.write_bytes(("\n".join(head) + "\n").encode() + table.astype("<f8").tobytes())


def pair_columns(t, phi, detune):
    w = 2 * np.pi * F0
    half = math.radians(phi) / 2
    p_a = 1.0 + 0.5 * np.cos(w * t - half)
    p_b = 1.0 + 0.5 * np.cos(w * t + half)
    return [p_a, 2 - p_a, p_b, 2 - p_b]


@pytest.mark.parametrize("faster", ["b", "a"])
def test_post_script_on_a_known_pair(tmp_path, monkeypatch, capsys, faster):
    r = 100.0
    cal = [60.0, 100.0 * 1.02, 160.0]
    detune = 60e6 if faster == "b" else -60e6

    def locked_phase(resistance):
        return math.copysign(pull_case(r=resistance, detune=abs(detune)), detune)

    t = np.arange(0, 40e-9, 2e-12)
    pfa = 1.0 + 0.5 * np.cos(2 * np.pi * (F0 - detune / 2) * t)
    pfb = 1.0 + 0.5 * np.cos(2 * np.pi * (F0 + detune / 2) * t)
    columns = [t] + pair_columns(t, locked_phase(r), detune) + [pfa, 2 - pfa, pfb, 2 - pfb]
    names = ["time", "v(pa)", "v(na)", "v(pb)", "v(nb)", "v(pfa)", "v(nfa)", "v(pfb)", "v(nfb)"]
    for index, resistance in enumerate(cal, start=1):
        columns += pair_columns(t, locked_phase(resistance), detune)
        names += [f"v(pa{index})", f"v(na{index})", f"v(pb{index})", f"v(nb{index})"]
    write_raw(tmp_path / "rcouple_tran.raw", names, columns)
    write_raw(tmp_path / "rcouple_cal.raw", ["resistance"], [np.array(cal)])
    sweep = np.linspace(0, 2, 201)
    current = np.full_like(sweep, -1e-3 / r)
    write_raw(tmp_path / "rcouple_dc.raw", ["v(v-sweep)", "v(swc)", "i(vswd)", "i(vsws)"],
              [sweep, sweep, current, current])

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rcouple.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in figures.items()}
    assert figures["req_ohm"] == pytest.approx(r, rel=1e-6)
    assert figures["r0_ohm"] == pytest.approx(r, rel=1e-6)
    assert figures["reff_ohm"] == pytest.approx(r, rel=1e-6)
    assert figures["rpull_ohm"] == pytest.approx(r, rel=2e-3)
    assert figures["rformula_ohm"] == pytest.approx(r, rel=2e-3)
    assert figures["agree_pct"] < 0.2
    assert figures["agree_req_pct"] < 0.2
    assert abs(figures["formula_bias_pct"]) < 0.2
    assert figures["phase_deg"] == pytest.approx(locked_phase(r), abs=0.01)
    assert figures["amp_a_mv"] == pytest.approx(500.0, rel=1e-3)
    assert figures["cal2_ohm"] == pytest.approx(102.0)
    assert figures["cal3_phase_deg"] == pytest.approx(locked_phase(160.0), abs=0.01)


def test_post_script_refuses_a_phase_outside_the_calibration(tmp_path, monkeypatch, capsys):
    t = np.arange(0, 40e-9, 2e-12)
    names = ["time"] + [f"v({node})" for node in ("pa", "na", "pb", "nb")]
    columns = [t] + pair_columns(t, 20.0, 60e6)
    names += ["v(pfa)", "v(nfa)", "v(pfb)", "v(nfb)"]
    pfa = 1.0 + 0.5 * np.cos(2 * np.pi * (F0 - 30e6) * t)
    pfb = 1.0 + 0.5 * np.cos(2 * np.pi * (F0 + 30e6) * t)
    columns += [pfa, 2 - pfa, pfb, 2 - pfb]
    for index, phi in enumerate([6.0, 10.0, 16.0], start=1):
        columns += pair_columns(t, phi, 60e6)
        names += [f"v(pa{index})", f"v(na{index})", f"v(pb{index})", f"v(nb{index})"]
    write_raw(tmp_path / "rcouple_tran.raw", names, columns)
    write_raw(tmp_path / "rcouple_cal.raw", ["resistance"], [np.array([60.0, 100.0, 160.0])])
    sweep = np.linspace(0, 2, 201)
    current = np.full_like(sweep, -1e-5)
    write_raw(tmp_path / "rcouple_dc.raw", ["v(v-sweep)", "v(swc)", "i(vswd)", "i(vsws)"],
              [sweep, sweep, current, current])

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rcouple.main() == 1
    assert capsys.readouterr().out == ""
