import pytest

from flow import figures
from flow.figures import FlowError
from syn.netlist_to_spice import NetlistError, convert, parse_spef, parse_verilog

# Flow reports

MEASURED = """Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
unannotated_drivers = 0
setup_check_warnings = 0
setup_ns = {setup}
hold_ns = {hold}
Startpoint: awake (rising edge-triggered flip-flop clocked by clk)
slew_violations = 0
capacitance_violations = {caps}
antenna_nets = 0
clk load: clock_gate (sky130_fd_sc_hd__or2_1) B
clk_loads = 1
clk_foreign_loads = {foreign}
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 24.
[INFO DRT-0199]   Number of violations = {drt}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category><category><name>m2.1</name></category></categories>
 <cells><cell><name>ciera_seq</name></cell></cells>
 <items>{items}</items>
</report-database>
"""

ITEM = "<item><category>'m1.1'</category><cell>ciera_seq</cell><values><value>box</value></values></item>"


def measured(setup=1.5, hold=0.3, caps=0, foreign=0):
    return MEASURED.format(setup=setup, hold=hold, caps=caps, foreign=foreign)


def flow_run(tmp_path, views=None, drt=0, pins=0, drc_items=0, drc_report=""):
    stage = figures.STAGE_DIR
    (tmp_path / "logs" / stage).mkdir(parents=True)
    (tmp_path / "reports" / stage).mkdir(parents=True)
    (tmp_path / "measure").mkdir()
    (tmp_path / "logs" / stage / "5_2_route.log").write_text(ROUTE_LOG.format(drt=drt, pins=pins))
    (tmp_path / "reports" / stage / "5_route_drc.rpt").write_text(drc_report)
    (tmp_path / "reports" / stage / "6_drc.lyrdb").write_text(LYRDB.format(items=ITEM * drc_items))
    views = views or {}
    for view in ("ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95"):
        (tmp_path / "measure" / f"{view}.log").write_text(views.get(view, measured()))
    return tmp_path


def test_good_run(tmp_path):
    run = flow_run(tmp_path, {
        "ss_n40C_1v60": measured(setup=1.9263, hold=0.3755),
        "ff_n40C_1v95": measured(setup=4.2, hold=0.15),
        "ff_100C_1v95": measured(setup=4.1, hold=0.16),
    })
    values, breakdown, problems = figures.collect(run)
    assert values == {"violations": 0, "setup_slow_ns": 1.9263, "hold_slow_ns": 0.3755,
                      "setup_fast_ns": 4.1, "hold_fast_ns": 0.15}
    assert problems == []


def test_fast_corner_takes_the_worse_view_in_either_order(tmp_path):
    run = flow_run(tmp_path, {
        "ff_n40C_1v95": measured(setup=4.1, hold=0.16),
        "ff_100C_1v95": measured(setup=4.2, hold=-0.15),
    })
    values, _, _ = figures.collect(run)
    assert values["setup_fast_ns"] == 4.1
    assert values["hold_fast_ns"] == -0.15


def test_violations_add_up(tmp_path):
    report = "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Metal Spacing\n"
    run = flow_run(tmp_path, {"ff_n40C_1v95": measured(caps=2)}, drt=1, pins=4, drc_items=3,
                   drc_report=report)
    values, breakdown, _ = figures.collect(run)
    # the report lists two entries against the router's count of one
    assert breakdown["route"] == 2
    assert breakdown["route_antenna"] == 4
    assert breakdown["klayout_drc"] == 3
    assert values["violations"] == 2 + 4 + 3 + 2


def test_foreign_load_on_clk_is_a_problem(tmp_path):
    run = flow_run(tmp_path, {"ss_n40C_1v60": measured(foreign=1)})
    _, _, problems = figures.collect(run)
    assert len(problems) == 1 and "CLK" in problems[0]
    assert figures.main(["figures.py", str(run)]) == 1


def test_missing_report_fails(tmp_path):
    run = flow_run(tmp_path)
    (run / "reports" / figures.STAGE_DIR / "6_drc.lyrdb").unlink()
    with pytest.raises(FlowError, match="cannot read"):
        figures.collect(run)


def test_missing_figure_fails():
    text = measured().replace("hold_ns = 0.3\n", "")
    with pytest.raises(FlowError, match="no hold_ns"):
        figures.read_figures(text, figures.MEASURE_KEYS, "log")


def test_garbled_number_fails():
    with pytest.raises(FlowError, match="not a number"):
        figures.read_figures(measured(setup="1.2.3"), figures.MEASURE_KEYS, "log")


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        figures.route_violations("[INFO DRT-0195] Start detail routing.\n", "")


def test_drc_database_without_rules_fails():
    with pytest.raises(FlowError, match="no rule categories"):
        figures.klayout_violations("<report-database><categories/><items/></report-database>")
    with pytest.raises(FlowError, match="not XML"):
        figures.klayout_violations("<report-database><items>")


# Routed netlist to SPICE

KIT = """* kit cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""

VERILOG = """module ciera_seq (clk, pd, cores, ben, biasen, pre, ready, cen, re);
 input clk;
 input pd;
 input [1:0] cores;
 output ben;
 output biasen;
 output pre;
 output ready;
 output [3:0] cen;
 output [3:0] re;
 wire \\step[0] ;
 sky130_fd_sc_hd__inv_1 _10_ (.A(clk),
    .Y(\\step[0] ));
 sky130_fd_sc_hd__inv_1 \\g_driver[0].driver  (.A(\\step[0] ),
    .Y(cen[3]));
 sky130_fd_sc_hd__conb_1 tie (.HI(ready));
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 step\\[0\\]
*2 clk
*3 cen[3]
*4 ready
*PORTS
clk I
*D_NET *1 0.00200
*CONN
*D_NET *2 0.0015
*D_NET *3 0.0004
*D_NET *4 0.0003
"""


def test_verilog_ports_and_instances():
    ports, instances = parse_verilog(VERILOG, "ciera_seq")
    assert ports["cen"] == ["cen[3]", "cen[2]", "cen[1]", "cen[0]"]
    assert ports["clk"] == ["clk"]
    assert instances[1] == ("sky130_fd_sc_hd__inv_1", "g_driver[0].driver", {"A": "step[0]", "Y": "cen[3]"})


def test_spef_capacitance_in_farads():
    caps = parse_spef(SPEF)
    assert caps["step[0]"] == pytest.approx(2.0e-15)
    assert caps["cen[3]"] == pytest.approx(0.4e-15)


def test_netlist_as_kit_cells():
    text = convert(VERILOG, SPEF, KIT)
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by syn/netlist_to_spice.py")
    assert "1 sky130_fd_sc_hd__fill_1" in lines[1]
    assert lines[2] == (".subckt ciera_seq CLK PD CORES1 CORES0 BIASEN PRE CEN3 CEN2 CEN1 CEN0 "
                        "RE3 RE2 RE1 RE0 BEN READY VPWR VGND")
    assert "Xn_10_ CLK VGND VGND VPWR VPWR step_0_ sky130_fd_sc_hd__inv_1" in lines
    assert "Xg_driver_0__driver step_0_ VGND VGND VPWR VPWR CEN3 sky130_fd_sc_hd__inv_1" in lines
    assert "Xtie VGND VGND VPWR VPWR READY tie_LO_open sky130_fd_sc_hd__conb_1" in lines
    assert "Cw_step_0_ step_0_ VGND 2e-15" in lines
    assert "Cw_CLK CLK VGND 1.5e-15" in lines
    assert not any("FILLER" in line for line in lines)
    assert ".subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR" not in text


def test_loaded_net_without_capacitance_fails():
    spef = SPEF.replace("*D_NET *1 0.00200\n", "")
    with pytest.raises(NetlistError, match="no extracted capacitance"):
        convert(VERILOG, spef, KIT)


def test_garbled_capacitance_fails():
    with pytest.raises(NetlistError, match="unreadable capacitance"):
        parse_spef(SPEF.replace("0.0015", "0.00x5"))


def test_spef_without_units_fails():
    with pytest.raises(NetlistError, match="C_UNIT"):
        parse_spef(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_assignment_and_constant_fail():
    with pytest.raises(NetlistError, match="assignment"):
        parse_verilog(VERILOG.replace("endmodule", " assign ben = pre;\nendmodule"), "ciera_seq")
    with pytest.raises(NetlistError, match="constant"):
        parse_verilog(VERILOG.replace(".A(clk)", ".A(1'b0)"), "ciera_seq")


def test_unconnected_input_fails():
    with pytest.raises(NetlistError, match="input A"):
        convert(VERILOG.replace(".A(clk),", ""), SPEF, KIT)
