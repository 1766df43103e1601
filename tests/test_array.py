import numpy as np
import pytest

from ciera_measure import MeasureError, array

F0 = 2.44e9


def tanks(phases, amplitudes=(0.5, 0.5, 0.5, 0.5), frequencies=(F0,) * 4):
    t = np.linspace(0, 40e-9, 40001)
    waves = {"time": t}
    for k, (phase, amp, f) in enumerate(zip(phases, amplitudes, frequencies)):
        angle = 2 * np.pi * f * t + np.radians(phase)
        waves[f"v(p{k})"] = 1.0 + amp * np.sin(angle)
        waves[f"v(n{k})"] = 1.0 - amp * np.sin(angle)
    return waves


@pytest.mark.parametrize("phases", [(0, 2, -3, 1), (1, -3, 2, 0)])
def test_known_phases_in_both_orders(run_post, phases):
    code, figures = run_post(array, tanks(phases))
    assert code == 0
    assert figures["locked_cores"] == 4
    assert figures["phase_deg"] == pytest.approx(5.0, abs=0.05)
    assert figures["f_ghz"] == pytest.approx(2.44, abs=1e-3)


def test_least_differential_amplitude(run_post):
    # each side swings by its amplitude, so the difference swings by twice that
    waves = tanks((0, 0, 0, 0), amplitudes=(0.5, 0.45, 0.55, 0.5))
    code, figures = run_post(array, waves)
    assert code == 0
    assert figures["amp_v"] == pytest.approx(0.9, abs=0.005)


def test_a_detuned_core_is_not_locked(run_post):
    waves = tanks((0, 0, 0, 0), frequencies=(F0, F0, F0 * 1.02, F0))
    code, figures = run_post(array, waves)
    assert figures["locked_cores"] == 3


def test_missing_node_fails(monkeypatch):
    waves = tanks((0, 0, 0, 0))
    del waves["v(n3)"]
    monkeypatch.setattr(array.bench, "load", lambda name: waves)
    with pytest.raises(MeasureError):
        array.body()


def test_dead_tanks_print_no_figure(run_post):
    waves = tanks((0, 0, 0, 0), amplitudes=(0, 0, 0, 0))
    code, figures = run_post(array, waves)
    assert code == 1
    assert "f_ghz" not in figures
