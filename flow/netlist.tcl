# Final netlist of the routed sequencer, every instance kept (fill, tap and decap cells too)

read_db $::env(NETLIST_ODB)
write_verilog $::env(NETLIST_VERILOG)
