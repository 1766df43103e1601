# CIERA: sequencer synthesis, benches and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all wakeup test pytest signoff modes crossings clean

all: wakeup

include mk/seq.mk
include mk/layout.mk

# nodes that the whole-macro benches save for the device-voltage figure
CELLS := $(wildcard ip/*.sp)
SAVE_LIST := build/save/save_macro.sp

# A cell that the configuration names with an extracted netlist is read from that netlist.
$(SAVE_LIST): signoff/ciera.toml $(wildcard signoff/cells/*.toml) $(CELLS) $(SEQ_DIR)/ciera_seq.spice $(LAYOUT_DIR)/ciera_array.spice \
		ciera_measure/savelist.py ciera_measure/devices.py
	mkdir -p $(dir $@)
	$(PYTHON) -m ciera_measure.savelist signoff/ciera.toml $@ $(CELLS) $(SEQ_DIR)/ciera_seq.spice

.PHONY: build
build: seq $(SAVE_LIST) layout

# wake-up at typical, the macro's main figure
wakeup: build
	signoff sim signoff/ciera.toml wakeup --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# Two benches at a time at most: eight copies of a 30 ns wake-up deck took 109 s of CPU time
# each, against 94 s for four and 80 s for one alone. Four at a time, a clean-clone CI took 157.5
# CPU-minutes before the array's resistance-extracted benches, which add about 20 more.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# mode changes while awake, outside CI
modes: build
	signoff run benches/modes/ciera_modes.toml

# corner crossings and the weaker inductor, outside CI; both configurations run and print every row, and a miss in either fails the target
crossings: build
	status=0; \
	signoff run benches/crossings/ciera_crossings.toml || status=1; \
	signoff run benches/crossings/ciera_inductor.toml || status=1; \
	exit $$status

clean:
	rm -rf build
