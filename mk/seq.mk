# Sequencer through the OpenROAD flow, then its routed netlist as kit cells

SEQ_DIR := build/seq
SEQ_FLOW_DIR := $(SEQ_DIR)/flow
SEQ_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_FLOW_SOURCES := rtl/ciera_seq.sv flow/run_flow.sh flow/measure.tcl flow/netlist.tcl flow/figures.py \
	$(wildcard flow/ciera_seq/*)

.PHONY: seq
seq: $(SEQ_DIR)/ciera_seq.spice

# The script's figures, with the final netlist and parasitics beside them
$(SEQ_FLOW_DIR)/figures.txt: $(SEQ_FLOW_SOURCES)
	mkdir -p $(SEQ_FLOW_DIR)
	flow/run_flow.sh $(SEQ_FLOW_DIR) > $@.tmp
	mv $@.tmp $@

$(SEQ_DIR)/ciera_seq.spice: $(SEQ_FLOW_DIR)/figures.txt syn/netlist_to_spice.py
	python3 syn/netlist_to_spice.py $(SEQ_FLOW_DIR)/ciera_seq_final.v \
		$(SEQ_FLOW_DIR)/results/sky130hd/ciera_seq/base/6_final.spef $(SEQ_KIT_SPICE) $@
