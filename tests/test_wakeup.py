import numpy as np
import pytest

from ciera_measure import MeasureError, bench
from ciera_measure.modes import events
from ciera_measure.swing import power_mw, supply_currents_ma
from ciera_measure.wakeup import (amplitude_error_pct, frequency_error_ppm, locked_count,
                                  precharge_end, precharge_error_pct, release_and_ready)

F0 = 2.44e9
VDD = 1.8


def time_axis(stop=60e-9):
    return np.linspace(0, stop, 60001)


def step(t, at, rising=True, level=VDD):
    edge = np.clip((t - at) / 100e-12, 0, 1)
    return level * (edge if rising else 1 - edge)


def growing(t, final, at_ready, t_ready, phase=0.0):
    # amplitude holds at at_ready for 5 ns each side of t_ready, then settles at final by 40 ns
    amp = np.interp(t, [0, t_ready - 5e-9, t_ready + 5e-9, 40e-9, t[-1]],
                    [0, at_ready, at_ready, final, final])
    return amp * np.sin(2 * np.pi * F0 * t + np.radians(phase))


def test_release_and_ready():
    t = time_axis()
    waves = {"pd": step(t, 5e-9, rising=False), "ready": step(t, 50e-9)}
    released, ready = release_and_ready(t, waves, VDD)
    assert released == pytest.approx(5.05e-9, abs=1e-12)
    assert ready - released == pytest.approx(45e-9, abs=1e-12)


def test_ready_before_release_does_not_count():
    t = time_axis()
    ready = step(t, 2e-9) - step(t, 3e-9)
    waves = {"pd": step(t, 5e-9, rising=False), "ready": ready}
    with pytest.raises(MeasureError):
        release_and_ready(t, waves, VDD)


def test_missing_pin_fails():
    t = time_axis()
    with pytest.raises((MeasureError, KeyError)):
        release_and_ready(t, {"pd": step(t, 5e-9, rising=False)}, VDD)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_amplitude_error_takes_the_worst_core(order):
    t = time_axis()
    short = [0.9, 0.97]
    cores = [growing(t, 1.0, short[k], 30e-9) for k in order]
    worst = amplitude_error_pct(t, cores, 30e-9, 50e-9, 60e-9)
    assert worst == pytest.approx(10.0, abs=0.5)


def test_locked_count():
    t = time_axis()
    cores = [growing(t, 1.0, 1.0, 30e-9, phase) for phase in (0, 3, -2, 0)]
    assert locked_count(t, cores, 50e-9, 60e-9) == 4


@pytest.mark.parametrize("odd", [0, 3])
def test_a_core_off_frequency_or_dead_is_not_locked(odd):
    t = time_axis()
    cores = [growing(t, 1.0, 1.0, 30e-9) for _ in range(4)]
    cores[odd if odd else 1] = 1.0 * np.sin(2 * np.pi * F0 * 1.01 * t)
    cores[2] = 0.01 * np.sin(2 * np.pi * F0 * t)
    assert locked_count(t, cores, 50e-9, 60e-9) == 2


def test_power_sign_and_sum(monkeypatch):
    t = np.linspace(0, 10e-9, 1001)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VTANK", "1.0")
    # supplies deliver current, which flows out of their positive terminal
    waves = {"i(vdd)": np.full_like(t, -5e-3), "i(vtank)": np.full_like(t, -20e-3),
             "i(viref)": np.full_like(t, 50e-6)}
    assert power_mw(waves, t, 0, 10e-9) == pytest.approx(5e-3 * 1.8e3 + 20 + 50e-6 * 1.8e3)


def test_supply_currents_sign_and_unit():
    t = np.linspace(0, 10e-9, 1001)
    waves = {"i(vdd)": np.full_like(t, -5e-3), "i(vtank)": np.full_like(t, -20e-3),
             "i(viref)": np.full_like(t, 50e-6)}
    current = supply_currents_ma(waves, t, 0, 10e-9)
    assert current["vdd"] == pytest.approx(5.0)
    assert current["vtank"] == pytest.approx(20.0)
    assert current["iref"] == pytest.approx(0.05)


def test_power_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        power_mw({}, t, 0, 10e-9)


def test_mode_events():
    t = np.linspace(0, 300e-9, 30001)
    waves = {"pd": step(t, 5e-9, rising=False) + step(t, 200e-9) - step(t, 203e-9),
             "cores1": step(t, 70e-9) - step(t, 140e-9),
             "cores0": np.zeros_like(t)}
    found = [(round(when * 1e9), code, label) for when, code, label in events(t, waves, VDD)]
    assert found == [(5, 0, "release_1"), (70, 2, "1to4"), (140, 0, "4to1"), (203, 0, "release_1")]


def test_figures_report_a_failure_and_print_no_value(capsys):
    figures = bench.Figures()

    def broken():
        raise MeasureError("no crossing")

    assert figures.put("phase_deg", broken) is None
    assert figures.put("f_ghz", lambda: 2.44) == 2.44
    with pytest.raises(SystemExit) as stop:
        figures.finish()
    assert stop.value.code == 1
    out = capsys.readouterr()
    assert "phase_deg" not in out.out
    assert "f_ghz = 2.44" in out.out
    assert "phase_deg: no crossing" in out.err


def test_two_pins_changing_together_are_one_event():
    t = np.linspace(0, 300e-9, 30001)
    waves = {"pd": step(t, 5e-9, rising=False),
             "cores1": step(t, 150.02e-9),
             "cores0": step(t, 70e-9) - step(t, 150e-9)}
    found = [(round(when * 1e9), code, label) for when, code, label in events(t, waves, VDD)]
    assert found == [(5, 0, "release_1"), (70, 1, "1to2"), (150, 2, "2to4")]


def chirped(t, t_step, offset):
    # core 0 runs offset (relative) above F0 until t_step, then at F0
    f = np.where(t < t_step, F0 * (1 + offset), F0)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    return np.sin(phase)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_frequency_at_ready_reads_both_signs(offset):
    t = time_axis()
    core = chirped(t, 40e-9, offset)
    assert frequency_error_ppm(t, core, 30e-9, 50e-9, 60e-9) == pytest.approx(2000, rel=0.05)


def test_frequency_at_ready_settled_reads_zero():
    t = time_axis()
    core = chirped(t, 20e-9, 2e-3)
    assert frequency_error_ppm(t, core, 30e-9, 50e-9, 60e-9) < 50


def test_frequency_at_ready_without_oscillation_fails():
    t = time_axis()
    with pytest.raises(MeasureError):
        frequency_error_ppm(t, np.zeros_like(t), 30e-9, 50e-9, 60e-9)


@pytest.mark.parametrize("level", [0.9, 1.1])
def test_precharge_error_reads_both_signs(level):
    t = time_axis()
    pre = VDD - step(t, 25e-9, level=VDD)
    # tail sense at level times its final value as PRE falls, settling from 30 ns to 40 ns
    sense = 50e-6 * np.interp(t, [0, 30e-9, 40e-9, t[-1]], [level, level, 1.0, 1.0])
    t_fall = precharge_end(t, {"xdut.pre": pre}, VDD, 5e-9)
    assert t_fall == pytest.approx(25.05e-9, abs=1e-12)
    assert precharge_error_pct(t, sense, t_fall, 50e-9, 60e-9) == pytest.approx(10, abs=0.01)


def test_precharge_without_a_fall_of_pre_fails():
    t = time_axis()
    with pytest.raises(MeasureError):
        precharge_end(t, {"xdut.pre": np.full_like(t, VDD)}, VDD, 5e-9)


def test_precharge_with_a_dead_sense_fails():
    t = time_axis()
    with pytest.raises(MeasureError):
        precharge_error_pct(t, np.zeros_like(t), 25e-9, 50e-9, 60e-9)


def test_precharge_with_a_short_record_fails():
    t = time_axis()
    with pytest.raises(MeasureError):
        precharge_error_pct(t[:10], np.full(10, 50e-6), 25e-9, 50e-9, 60e-9)
