import numpy as np
import pytest

from ciera_measure import MeasureError, tankq
from ciera_measure.raw import read_raw

F0 = 2.44e9
RP = 350.0


def parallel_rlc(f, q, f0=F0, rp=RP):
    """Impedance of a parallel RLC with the given Q, resonance and peak."""
    x = f / f0 - f0 / f
    return rp / (1 + 1j * q * x)


def sweep(start=1.8e9, stop=3.2e9, points=1401):
    return np.linspace(start, stop, points)


def waves_of(qs, f=None):
    f = sweep() if f is None else f
    waves = {"hz": f}
    for k, q in enumerate(qs):
        z = parallel_rlc(f, q)
        waves[f"z{k}_re"] = z.real
        waves[f"z{k}_im"] = z.imag
    return waves


@pytest.mark.parametrize("q", [8.0, 12.0])
def test_known_q(q):
    f = sweep()
    measured, f0, rp = tankq.tank_q(f, parallel_rlc(f, q))
    assert measured == pytest.approx(q, rel=0.01)
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert rp == pytest.approx(RP, rel=1e-3)


def test_a_coarse_log_sweep_still_reads_q():
    f = np.geomspace(1.8e9, 3.2e9, 300)
    assert tankq.tank_q(f, parallel_rlc(f, 12.0))[0] == pytest.approx(12.0, rel=0.01)


def test_the_weakest_core_is_printed(run_post):
    code, figures = run_post(tankq, waves_of((12.0, 8.0, 12.0, 12.0)))
    assert code == 0
    assert figures["q_min"] == pytest.approx(8.0, rel=0.01)
    assert figures["f0_ghz"] == pytest.approx(2.44, abs=1e-3)
    assert figures["rp_ohm"] == pytest.approx(RP, rel=1e-3)


def test_peak_at_the_edge_fails():
    f = sweep(2.44e9, 3.2e9)
    with pytest.raises(MeasureError, match="edge"):
        tankq.tank_q(f, parallel_rlc(f, 8.0))


@pytest.mark.parametrize("start, stop", [(2.3e9, 3.2e9), (1.8e9, 2.55e9)])
def test_no_3db_point_on_one_side_fails(start, stop):
    f = sweep(start, stop)
    with pytest.raises(MeasureError, match="3 dB"):
        tankq.tank_q(f, parallel_rlc(f, 8.0))


def test_a_low_q_over_the_sweep_fails():
    f = sweep()
    with pytest.raises(MeasureError):
        tankq.tank_q(f, parallel_rlc(f, 1.4))


@pytest.mark.parametrize("vector", ["z2_im", "hz"])
def test_a_missing_vector_fails(run_post, vector):
    waves = waves_of((8.0,) * 4)
    del waves[vector]
    code, figures = run_post(tankq, waves)
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("spoil", ["nan", "reversed", "short"])
def test_garbled_vectors_fail(spoil):
    f = sweep()
    z = parallel_rlc(f, 8.0)
    if spoil == "nan":
        z[700] = np.nan
    elif spoil == "reversed":
        f = f[::-1]
    else:
        z = z[:-1]
    with pytest.raises(MeasureError):
        tankq.tank_q(f, z)


def test_missing_raw_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        tankq.bench.main(tankq.body)
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_garbled_raw_file_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "tankq.raw").write_bytes(b"Title: tankq\nNo. Variables: x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        tankq.bench.main(tankq.body)
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "tankq.raw")
