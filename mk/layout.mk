# Drawn array: layout, GDS and our own merged capacitance extraction

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout
layout: $(LAYOUT_DIR)/ciera_array.spice

$(LAYOUT_DIR)/ciera_array.gds: layout/ciera_array.tcl
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	$(MAGIC) layout/ciera_array.tcl </dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	test -s $@

$(LAYOUT_DIR)/ciera_array.spice: $(LAYOUT_DIR)/ciera_array.gds layout/extract.tcl ip/ciera_array.sp
	$(MAGIC) layout/extract.tcl </dev/null > build/extract.log 2>&1 || (tail -20 build/extract.log; exit 1)
	test -s $@

# picture for the documents, committed, so it is remade by hand after a layout change
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout-picture
layout-picture: $(LAYOUT_DIR)/ciera_array.gds
	$(KLAYOUT_PYTHON) layout/render.py $< doc/ciera_array.png
