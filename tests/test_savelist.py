import pytest

from ciera_measure import MeasureError
from ciera_measure.savelist import extracted_cells, extracted_in_config, save_lines, simulated_files

CONFIG = """
include = "signoff/ciera.limits.toml"

[library]
cells = ["ciera_core"]

[[cell]]
name = "ciera_array"
layout = "build/layout/ciera_array.gds"
extracted = "EXTRACTED"

[[cell]]
name = "ciera_seq"
netlist = "build/seq/ciera_seq.spice"
"""

ARRAY = """* array schematic
.subckt ciera_array P N VDD VSS
XC P N VDD VSS ciera_core
.ends ciera_array
"""

EXTRACTED = """* array extracted
.subckt ciera_array P N VDD VSS
X0 P N a_1_n2# VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 M=48
C0 P VSS 1.5f
.ends
"""

TOP = """* top
.subckt ciera_top VDD VTANK VSS IREF PD CORES1 CORES0 BANK2 BANK1 BANK0 VTUNE CLK READY LOP LON
XARRAY LOP LON VDD VSS ciera_array
.ends ciera_top
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_extracted_cells_known_answer():
    assert extracted_cells(CONFIG) == {"ciera_array": "EXTRACTED"}


def test_extracted_cells_none_without_extraction():
    assert extracted_cells('[[cell]]\nname = "ciera_seq"\nnetlist = "x"\n') == {}


def test_extracted_cell_found_in_an_included_file(tmp_path, monkeypatch):
    # include paths are taken from the project's root, as signoff takes them
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    write(tmp_path, "cells/array.toml", '[[cell]]\nname = "ciera_array"\nextracted = "EXTRACTED"\n')
    write(tmp_path, "limits.toml", 'kind = "models"\n')
    write(tmp_path, "top.toml", 'include = ["limits.toml", "cells/array.toml"]\n'
          '[[cell]]\nname = "ciera_seq"\nnetlist = "x"\n')
    assert extracted_in_config("top.toml") == {"ciera_array": "EXTRACTED"}
    write(tmp_path, "one.toml", 'include = "cells/array.toml"\n')
    assert extracted_in_config("one.toml") == {"ciera_array": "EXTRACTED"}


def test_missing_or_circular_include_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "top.toml", 'include = ["nothere.toml"]\n')
    with pytest.raises(MeasureError):
        extracted_in_config("top.toml")
    write(tmp_path, "a.toml", 'include = "b.toml"\n')
    write(tmp_path, "b.toml", 'include = "a.toml"\n')
    with pytest.raises(MeasureError):
        extracted_in_config("a.toml")
    write(tmp_path, "bad.toml", 'include = 3\n')
    with pytest.raises(MeasureError):
        extracted_in_config("bad.toml")


def test_garbled_config_fails():
    with pytest.raises(MeasureError):
        extracted_cells("[[cell]\nname = ")
    with pytest.raises(MeasureError):
        extracted_cells('[[cell]]\nextracted = "x"\n')


def test_extracted_netlist_takes_the_schematic_place(tmp_path):
    array = write(tmp_path, "ciera_array.sp", ARRAY)
    top = write(tmp_path, "ciera_top.sp", TOP)
    netlist = write(tmp_path, "extracted.spice", EXTRACTED)
    files = simulated_files([array, top], {"ciera_array": netlist})
    assert files == [netlist, top]
    texts = [open(path).read() for path in files]
    lines = save_lines(texts)
    saved = " ".join(lines)
    assert "v(xdut.xarray.a_1_n2#)" in saved
    assert "v(lop)" in saved and "v(lon)" in saved


def test_schematic_kept_without_extraction(tmp_path):
    array = write(tmp_path, "ciera_array.sp", ARRAY)
    top = write(tmp_path, "ciera_top.sp", TOP)
    assert simulated_files([array, top], {}) == [array, top]


def test_missing_extraction_fails(tmp_path):
    array = write(tmp_path, "ciera_array.sp", ARRAY)
    with pytest.raises(MeasureError):
        simulated_files([array], {"ciera_array": str(tmp_path / "absent.spice")})


def test_extracted_cell_without_its_file_fails(tmp_path):
    top = write(tmp_path, "ciera_top.sp", TOP)
    netlist = write(tmp_path, "extracted.spice", EXTRACTED)
    with pytest.raises(MeasureError):
        simulated_files([top], {"ciera_array": netlist})
