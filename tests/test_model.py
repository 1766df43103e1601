import math

import numpy as np
import pytest

from ciera_measure import MeasureError, leeson, model, modelfit
from ciera_measure.raw import Waves, read_raw

KNOWN = dict(i0=2.3e-3, v0=0.13, g1=-60e-6, vk=1.9, m=6.0)
SWEEP = np.linspace(-1.8, 1.8, 73)


# pair fit

def test_fit_recovers_known_pair():
    fit = modelfit.fit_pair(SWEEP, modelfit.pair_current(SWEEP, **KNOWN))
    for name, value in KNOWN.items():
        assert getattr(fit, name) == pytest.approx(value, rel=1e-3)
    assert fit.rms < 1e-6
    assert fit.slope() == pytest.approx(-(2.3e-3 / 0.13 - 60e-6), rel=1e-3)


def test_fit_keeps_the_sign():
    # a pair whose current follows v is a positive conductance and cannot oscillate
    with pytest.raises(MeasureError):
        modelfit.fit_pair(SWEEP, -modelfit.pair_current(SWEEP, **KNOWN))


def test_bad_fit_fails():
    ragged = modelfit.pair_current(SWEEP, **KNOWN) + 4e-4 * np.sign(np.sin(9 * SWEEP))
    with pytest.raises(MeasureError):
        modelfit.fit_pair(SWEEP, ragged)


@pytest.mark.parametrize("v, i", [
    ([], []),
    (SWEEP, modelfit.pair_current(SWEEP, **KNOWN)[:-1]),
    (SWEEP, np.where(SWEEP > 1, np.nan, modelfit.pair_current(SWEEP, **KNOWN))),
    (np.linspace(0.1, 1.8, 73), modelfit.pair_current(np.linspace(0.1, 1.8, 73), **KNOWN)),
])
def test_fit_refuses_garbled_sweeps(v, i):
    with pytest.raises(MeasureError):
        modelfit.fit_pair(v, i)


def fit_of(**values):
    params = {**KNOWN, **values}
    return modelfit.PairFit(**params, rms=0.0, span=1.8)


def test_hard_limiting_gives_class_b_amplitude():
    # a current that switches fully at once: fundamental (4/pi) i0, A = (4/pi) i0 R_p
    fit = fit_of(i0=2e-3, v0=1e-4, g1=0.0, vk=100.0)
    assert modelfit.steady_amplitude(fit, 300.0) == pytest.approx(4 / math.pi * 2e-3 * 300, rel=1e-3)


def test_amplitude_needs_start_up_and_limiting():
    with pytest.raises(MeasureError):
        modelfit.steady_amplitude(fit_of(i0=1e-3, v0=1.0, g1=0.0), 300.0)
    with pytest.raises(MeasureError):
        modelfit.steady_amplitude(fit_of(i0=0.1, vk=100.0), 300.0)


def test_cycle_weighting():
    v = np.linspace(0, 1.8, 19)
    assert modelfit.cycle_weighted(v, np.full(v.size, 3.0), 1.0) == pytest.approx(3.0)
    # 2 <A^2 cos^2 sin^2> = A^2 / 4
    assert modelfit.cycle_weighted(v, v ** 2, 1.2) == pytest.approx(1.44 / 4, rel=1e-2)
    with pytest.raises(MeasureError):
        modelfit.cycle_weighted(v, v ** 2, 2.0)
    with pytest.raises(MeasureError):
        modelfit.cycle_weighted(v, v[:-1], 1.0)


# tank

def rlc(f, r=300.0, l=2.5e-9, c=1.7e-12):
    w = 2 * np.pi * f
    return 1 / r + 1j * (w * c - 1 / (w * l))


def test_resonance_of_known_tank():
    f = np.linspace(2e9, 3e9, 111)
    f0, g = modelfit.resonance(f, rlc(f))
    assert f0 == pytest.approx(1 / (2 * np.pi * math.sqrt(2.5e-9 * 1.7e-12)), rel=1e-4)
    assert 1 / g == pytest.approx(300.0, rel=1e-6)
    assert modelfit.parallel_inductance(f, rlc(f, r=1e9, c=0.0), f0) == pytest.approx(2.5e-9, rel=1e-6)


def test_resonance_refuses_garbled_admittance():
    f = np.linspace(2e9, 3e9, 111)
    with pytest.raises(MeasureError):
        modelfit.resonance(f, rlc(f, c=1e-13))
    with pytest.raises(MeasureError):
        modelfit.resonance(f[::-1], rlc(f))
    with pytest.raises(MeasureError):
        modelfit.resonance(f, np.where(f > 2.5e9, np.nan, rlc(f)))


# Leeson, penalty and bandwidth

def test_leeson_hand_case():
    # k T F R_p / (A Q)^2 (f0/df)^2 = 1.380649e-23 * 300 * 2.5 * 300 / 64 * 2440^2
    value = leeson.leeson_dbc(2.5, 300.0, 1.0, 8.0, 2.44e9, 1e6, 300.0)
    assert value == pytest.approx(-125.391, abs=0.005)
    assert leeson.leeson_dbc(2.5, 300.0, 2.0, 8.0, 2.44e9, 1e6, 300.0) == pytest.approx(value - 6.0206,
                                                                                         abs=1e-3)
    assert leeson.leeson_dbc(5.0, 300.0, 1.0, 8.0, 2.44e9, 1e6, 300.0) == pytest.approx(value + 3.0103,
                                                                                         abs=1e-3)


@pytest.mark.parametrize("args", [
    (0.5, 300.0, 1.0, 8.0, 2.44e9, 1e6, 300.0),
    (2.5, -300.0, 1.0, 8.0, 2.44e9, 1e6, 300.0),
    (2.5, 300.0, float("nan"), 8.0, 2.44e9, 1e6, 300.0),
    (2.5, 300.0, 1.0, 8.0, 2.44e9, 0.0, 300.0),
])
def test_leeson_refuses_bad_input(args):
    with pytest.raises(MeasureError):
        leeson.leeson_dbc(*args)


def test_penalty_hand_case():
    # 30 log10(1 + 1 * 100 * 1e-4) = 30 log10(1.01)
    assert leeson.coupling_penalty_db(300.0, 300.0, 10.0, 0.01) == pytest.approx(0.129641, rel=1e-5)
    assert leeson.coupling_penalty_db(600.0, 300.0, 10.0, 0.01) == pytest.approx(
        30 * math.log10(1.02), rel=1e-6)
    assert leeson.coupling_penalty_db(300.0, 300.0, 10.0, -0.01) == pytest.approx(0.129641, rel=1e-5)
    with pytest.raises(MeasureError):
        leeson.coupling_penalty_db(0.0, 300.0, 10.0, 0.01)


def test_bandwidth_hand_case():
    assert leeson.coupling_bandwidth_hz(300.0, 100.0, 8.0, 2.4e9) == pytest.approx(450e6)
    with pytest.raises(MeasureError):
        leeson.coupling_bandwidth_hz(300.0, float("nan"), 8.0, 2.4e9)


def test_link_graphs():
    assert leeson.link_eigenvalues(1).size == 0
    assert np.allclose(leeson.link_eigenvalues(2), [2.0])
    assert np.allclose(leeson.link_eigenvalues(4), [2.0, 2.0, 4.0])
    with pytest.raises(MeasureError):
        leeson.link_eigenvalues(3)


def test_coupling_gain():
    assert leeson.coupling_gain_db(1, 1e6, 100e6) == pytest.approx(0.0)
    assert leeson.coupling_gain_db(2, 1e3, 100e6) == pytest.approx(-3.0103, abs=1e-4)
    assert leeson.coupling_gain_db(4, 1e3, 100e6) == pytest.approx(-6.0206, abs=1e-4)
    # at the bandwidth, two cores keep half of their gain in power: (1 + 1/2) / 2
    assert leeson.coupling_gain_db(2, 100e6, 100e6) == pytest.approx(10 * math.log10(0.75))
    assert leeson.coupling_gain_db(4, 1e12, 100e6) == pytest.approx(0.0, abs=1e-4)


def test_noise_factor_of_constant_noise():
    v = np.linspace(0, 1.8, 13)
    unit = 4 * leeson.BOLTZMANN * 300.0 / 350.0
    assert leeson.noise_factor(v, np.full(v.size, 1.5 * unit), 1.0, 350.0, 300.0) == pytest.approx(2.5)


# bench helpers

def noise_plot(extra=0.0):
    plot = Waves({
        "frequency": np.array([2.44e9]),
        "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt": np.array([3.0]),
        "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.9]),
        "onoise_r.xcore.xrvp.x0.rbody": np.array([4.0]),
        "onoise_r.xcore.xrvp.x0.rbody_thermal": np.array([4.0]),
        "onoise_rt": np.array([0.0]),
        "onoise_rt_thermal": np.array([0.0]),
        "onoise_spectrum": np.array([5.0 + extra]),
    })
    return plot


def test_device_noise_groups_devices():
    density = model.device_noise(noise_plot())
    assert density == pytest.approx({"xcore.xm1.msky130_fd_pr__nfet_01v8_lvt": 9.0,
                                     "xcore.xrvp.x0.rbody": 16.0, "rt": 0.0})
    assert model._is_poly("xcore.xrvp.x0.rbody") and not model._is_poly("rt")
    assert model._is_active("xcore.xm1.msky130_fd_pr__nfet_01v8_lvt")
    assert not model._is_active("xcore.xrvp.x0.rbody")


def test_device_noise_must_add_up():
    with pytest.raises(MeasureError):
        model.device_noise(noise_plot(extra=1.0))
    plot = noise_plot()
    del plot["onoise_spectrum"]
    with pytest.raises(MeasureError):
        model.device_noise(Waves(plot))


def test_awake_top_from_the_macro():
    with open("ip/ciera_top.sp") as handle:
        text = handle.read()
    awake = model.awake_top(text)
    head = [line for line in awake.splitlines() if line.startswith(".subckt")]
    assert head[0].split()[1] == "ciera_top_awake"
    assert tuple(head[0].split()[-11:]) == model.SEQUENCER_OUTPUTS
    assert "ciera_seq" not in awake.split()
    assert ".ends ciera_top_awake" in awake
    with pytest.raises(MeasureError):
        model.awake_top(text.replace("ciera_seq", "other_block"))
    with pytest.raises(MeasureError):
        model.awake_top(text.replace(" BEN READY VDD VSS ciera_seq", " BEN2 READY VDD VSS ciera_seq"))


def test_mismatch_header():
    text = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    out = model.mismatch_header(text, 7)
    assert ".param MC_MM_SWITCH=1" in out and ".option seed=7" in out
    assert ".param MC_PR_SWITCH=0" in out and "seed=1" not in out
    with pytest.raises(MeasureError):
        model.mismatch_header(text.replace(".option seed=1 \n", ""), 7)


@pytest.mark.parametrize("place", [0, 2, 5])
def test_spread_picks_the_worst_step(place):
    mismatch = np.full(8, 2.4e9)
    mismatch += 1e3 * np.arange(8)
    mismatch[place] += 2.4e9 * 0.003
    worst, rms, offsets = model.spread_figures(np.full(4, 2.44e9), mismatch)
    assert worst == pytest.approx(0.003, rel=0.02)
    assert rms < worst
    assert offsets[place % 4] == pytest.approx(0.00225, rel=0.02)


def test_spread_adds_the_macro_offsets():
    systematic = np.array([2.44e9 * 1.001, 2.44e9, 2.44e9, 2.44e9])
    mismatch = 2.4e9 + 1e3 * np.arange(4)
    worst, _, _ = model.spread_figures(systematic, mismatch)
    assert worst == pytest.approx(0.001, rel=0.01)
    with pytest.raises(MeasureError):
        model.spread_figures(systematic[:3], mismatch)
    with pytest.raises(MeasureError):
        model.spread_figures(systematic, np.append(mismatch, 2.4e9))


def test_tank_runs_need_their_vectors(tmp_path):
    path = tmp_path / "tank.raw"
    lines = ["Title: t", "Date: x", "Plotname: unknown", "Flags: real", "No. Variables: 2",
             "No. Points: 3", "Variables:", "\t0\thz\tfrequency", "\t1\tv(z_re)\tvoltage", "Values:"]
    for k in range(3):
        lines += [f" {k}\t{2e9 + k * 1e8:.6e}", f"\t{1.0:.6e}"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.tank_figures([read_raw(path)] * 4)
    with pytest.raises(MeasureError):
        model.tank_figures([read_raw(path)])
