# Sequencer constraints, for the flow and for flow/measure.tcl

current_design ciera_seq

set period 5.0

create_clock -name clk -period $period [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# 5% derate on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# PD is an asynchronous reset released through a two-flop synchroniser, so it only needs a one-period bound and no hold check.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay $period -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
# CORES passes two flops before any logic reads it, so it also gets a one-period bound and no hold check.
set_input_delay 0 -clock clk [get_ports {cores[*]}]
set_max_delay $period -from [get_ports {cores[*]}]
set_false_path -hold -from [get_ports {cores[*]}]

# Static outputs
# The outputs are levels into the analog blocks that must settle within the period that sets them, and have no hold check.
set_output_delay 0 -clock clk [all_outputs]
set_max_delay $period -to [all_outputs]
set_false_path -hold -to [all_outputs]
