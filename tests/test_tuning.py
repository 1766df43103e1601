import numpy as np
import pytest

from ciera_measure import MeasureError
from ciera_measure import tuning
from ciera_measure.raw import Waves

VDD = 1.8
PLATEAU = 6e-9
STEP = 5e-12


def table_from(high, step, span):
    """Frequencies falling linearly with VTUNE; code k starts step * k below high."""
    codes = np.arange(tuning.CODES)[:, None]
    levels = np.arange(tuning.LEVELS)[None, :]
    return high - step * codes - span * levels / (tuning.LEVELS - 1)


def bench_waves(table, detune=0.0):
    """Waveforms as the bench writes them: serpentine VTUNE, bank code counting up."""
    order = []
    for code in range(tuning.CODES):
        levels = range(tuning.LEVELS) if code % 2 == 0 else range(tuning.LEVELS - 1, -1, -1)
        order += [(code, level) for level in levels]
    t = np.arange(0, len(order) * PLATEAU, STEP)
    index = np.minimum((t / PLATEAU).astype(int), len(order) - 1)
    codes = np.array([order[i][0] for i in index])
    levels = np.array([order[i][1] for i in index])
    freq = table[codes, levels]
    waves = Waves(time=t)
    for core in range(4):
        f_core = freq * (1 + detune * core)
        phase = 2 * np.pi * np.cumsum(f_core) * STEP
        waves[f"v(p{core})"] = 1.0 + 0.5 * np.sin(phase)
        waves[f"v(n{core})"] = 1.0 - 0.5 * np.sin(phase)
    for bit in range(3):
        waves[f"v(b{bit}s)"] = VDD * ((codes >> bit) & 1).astype(float)
    waves["v(vts)"] = VDD * levels / (tuning.LEVELS - 1)
    return waves


def test_sweep_recovers_every_plateau():
    table = table_from(2.60e9, 0.05e9, 0.08e9)
    found = tuning.sweep(bench_waves(table))
    assert found.shape == (tuning.CODES, tuning.LEVELS)
    assert np.allclose(found, table, rtol=2e-4)
    # code 0 is the highest and VTUNE lowers the frequency
    assert found[0, 0] > found[1, 0] and found[0, 0] > found[0, -1]


def test_unlocked_cores_fail():
    table = table_from(2.60e9, 0.05e9, 0.08e9)
    with pytest.raises(MeasureError, match="not locked"):
        tuning.sweep(bench_waves(table, detune=1e-3))


def test_missing_plateau_fails():
    waves = bench_waves(table_from(2.60e9, 0.05e9, 0.08e9))
    keep = waves["time"] < (tuning.CODES * tuning.LEVELS - 3) * PLATEAU
    short = Waves({name: value[keep] for name, value in waves.items()})
    with pytest.raises(MeasureError, match="missing"):
        tuning.sweep(short)


def test_missing_vector_fails():
    waves = bench_waves(table_from(2.60e9, 0.05e9, 0.08e9))
    del waves["v(vts)"]
    with pytest.raises(MeasureError):
        tuning.sweep(waves)


def test_monotonic_passes_falling_and_flat_ends():
    table = table_from(2.60e9, 0.05e9, 0.08e9)
    table[:, 1] = table[:, 0]
    tuning.check_monotonic(table)


@pytest.mark.parametrize("code", [0, 5])
def test_rise_in_vtune_fails(code):
    table = table_from(2.60e9, 0.05e9, 0.08e9)
    table[code, tuning.LEVELS - 1] = table[code, 1] + 1e6
    with pytest.raises(MeasureError, match=f"code {code}"):
        tuning.check_monotonic(table)


def test_reversed_sweep_fails():
    table = table_from(2.60e9, 0.05e9, 0.08e9)[:, ::-1]
    with pytest.raises(MeasureError, match="not monotonic"):
        tuning.check_monotonic(table)


def test_overlap_known_value():
    # span 80 MHz against steps of 50 MHz: every junction overlaps by 30 MHz
    table = table_from(2.60e9, 0.05e9, 0.08e9)
    assert tuning.overlap(table) == pytest.approx(30e6, abs=1)


def test_gap_is_negative():
    table = table_from(2.60e9, 0.05e9, 0.03e9)
    assert tuning.overlap(table) == pytest.approx(-20e6, abs=1)


def table_of(ranges):
    """Table from (high, low) GHz pairs, falling linearly over the VTUNE points."""
    levels = np.linspace(0, 1, tuning.LEVELS)
    return np.array([[(high - (high - low) * x) * 1e9 for x in levels] for high, low in ranges])


BELOW_AND_ABOVE = [(2.70, 2.62), (2.64, 2.56), (2.58, 2.50), (2.52, 2.44)]
BELOW_BAND = [(2.34, 2.26), (2.28, 2.20)]


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)])
def test_overlap_takes_least_in_band_either_order(first, second):
    # junctions 3-4 and 4-5 lie in the band; 2-3 (20 MHz) and 5-6 (10 MHz) lie outside it
    code4 = (2.44 + first, 2.39)
    code5 = (2.39 + second, 2.33)
    table = table_of(BELOW_AND_ABOVE + [code4, code5] + BELOW_BAND)
    assert tuning.overlap(table) == pytest.approx(min(first, second) * 1e9, abs=1)


def test_gap_across_band_edge_counts():
    # code 3 ends at 2.49 GHz and code 4 starts at 2.47 GHz: a 20 MHz gap reaching into the band
    table = table_of(BELOW_AND_ABOVE[:3] + [(2.55, 2.49), (2.47, 2.39), (2.42, 2.33)] + BELOW_BAND)
    assert tuning.overlap(table) == pytest.approx(-20e6, abs=1)


def test_one_code_spanning_band_uses_nearest_junctions():
    table = table_of([(2.75, 2.66), (2.68, 2.58), (2.60, 2.50), (2.52, 2.38),
                      (2.39, 2.30), (2.32, 2.23), (2.25, 2.16), (2.18, 2.10)])
    # nearest junctions: 2-3 above (20 MHz) and 3-4 below (10 MHz)
    assert tuning.overlap(table) == pytest.approx(10e6, abs=1)


def test_main_fails_on_missing_raw(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main() == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_on_garbled_raw(tmp_path, monkeypatch, capsys):
    (tmp_path / "tuning.raw").write_bytes(b"Title: x\nNo. Variables: two\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main() == 1
    assert "=" not in capsys.readouterr().out
