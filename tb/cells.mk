# Standard cells of the kit that the top level instantiates

CELLS_BUILD := build/cells
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
TOP_CELLS := sky130_fd_sc_hd__buf_2

.PHONY: cells

cells: $(CELLS_BUILD)/stdcells.sp

# Copy the subcircuits out of the kit's netlist, which is too large to load whole.
$(CELLS_BUILD)/stdcells.sp: $(KIT_CELLS)
	@test -n "$(PDK_ROOT)" -a -n "$(PDK)" || { echo "cells: set PDK_ROOT and PDK"; exit 1; }
	@mkdir -p $(CELLS_BUILD)
	python3 tb/cells.py $< $@ $(TOP_CELLS)
