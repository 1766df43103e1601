import pytest

from ciera_measure import MeasureError
from ciera_measure.nodecap import femtofarads, node_capacitance

NETLIST = """* test
X0 P0 N0 VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 P0 VSS 0.2p
C1 N0 P0 35f
C2 VSS P0 12.5f
C3 a_1_2# N0 1.5e-15
"""


def test_sums_both_ends_and_units():
    table = node_capacitance(NETLIST.splitlines())
    assert sum(table["P0"].values()) == pytest.approx(247.5)
    assert table["P0"]["VSS"] == pytest.approx(212.5)
    assert table["N0"] == pytest.approx({"P0": 35.0, "a_1_2#": 1.5})


@pytest.mark.parametrize("text, value", [("2p", 2000.0), ("3.5f", 3.5), ("40a", 0.04), ("1e-15", 1.0)])
def test_units(text, value):
    assert femtofarads(text) == pytest.approx(value)


@pytest.mark.parametrize("line", ["C9 P0 VSS", "C9 P0 VSS lots"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasureError):
        node_capacitance([line])
