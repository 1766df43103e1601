import pytest

from ciera_measure import MeasureError
from ciera_measure import logic

SELF_CHECK = logic.BENCHES[0]
RESET = logic.BENCHES[1]

GOOD = """\
mismatch at 3309.90 ns in 1 ns PD pulse with CLK high: got BIASEN 1 PRE 1 CEN 0000 RE 0000 BEN 1 READY 0, expected BIASEN 0 PRE 0 CEN 0000 RE 0000 BEN 0 READY 0
failed case: 1 ns PD pulse with CLK high, 4 of 15 checks
cases = 42
checks = 877
failures = 16
benches/logic/ciera_seq_tb.sv:439: $finish called at 4166700 (1ps)
"""

RESET_GOOD = """\
samples = 115200
unknowns = 0
benches/logic/ciera_seq_reset_tb.sv:89: $finish called at 320001 (1ps)
"""


def test_good_output():
    assert logic.result(SELF_CHECK, GOOD) == 16
    assert logic.result(RESET, RESET_GOOD) == 0
    assert logic.number(GOOD, "checks") == 877


def test_figure_line_missing_fails():
    text = GOOD.replace("failures = 16\n", "")
    with pytest.raises(MeasureError, match="no 'failures = N' line"):
        logic.result(SELF_CHECK, text)


@pytest.mark.parametrize("garbled", ["failures = 1x6", "failures = -3", "failures = 1.5",
                                     "failures =", "failures = 16 of 877", "failures = X"])
def test_garbled_figure_fails(garbled):
    text = GOOD.replace("failures = 16", garbled)
    with pytest.raises(MeasureError):
        logic.result(SELF_CHECK, text)


def test_repeated_figure_fails():
    with pytest.raises(MeasureError, match="2 'failures = N' lines"):
        logic.result(SELF_CHECK, GOOD + "failures = 0\n")


def test_unfinished_run_fails():
    text = GOOD.replace("$finish called", "$stop called")
    with pytest.raises(MeasureError, match="did not reach its \\$finish"):
        logic.result(SELF_CHECK, text)


def test_bench_without_checks_fails():
    with pytest.raises(MeasureError, match="made no checks"):
        logic.result(SELF_CHECK, GOOD.replace("checks = 877", "checks = 0"))
    with pytest.raises(MeasureError, match="no 'samples = N' line"):
        logic.result(RESET, RESET_GOOD.replace("samples = 115200\n", ""))


def test_run_folder_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        logic.body()


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not on PATH"):
        logic.body()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="kit model"):
        logic.kit_models()
