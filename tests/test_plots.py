import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots  # noqa: E402
from ciera_measure.errors import MeasureError  # noqa: E402


def tuning_log(tmp_path, codes=8):
    lines = [f"* code {k}: {2.6 - 0.04 * k:.4f} {2.59 - 0.04 * k:.4f} {2.48 - 0.04 * k:.4f} GHz"
             for k in range(codes)]
    path = tmp_path / "post.log"
    path.write_text("\n".join(lines + ["f_low_ghz = 2.2", ""]))
    return path


def test_tuning_table_reads_every_code(tmp_path):
    rows = plots.tuning_table(tuning_log(tmp_path))
    assert [code for code, _ in rows] == list(range(8))
    assert rows[3][1] == pytest.approx([2.48, 2.47, 2.36])


def test_tuning_table_needs_every_code(tmp_path):
    with pytest.raises(MeasureError):
        plots.tuning_table(tuning_log(tmp_path, codes=7))


def test_tuning_table_rejects_a_garbled_line(tmp_path):
    path = tuning_log(tmp_path)
    path.write_text(path.read_text().replace("* code 5: 2.4000", "* code 5: 2.4x00"))
    with pytest.raises(MeasureError):
        plots.tuning_table(path)
