# ------------------------------------------------------------------------------
# trimdec.mk  Trim decoder synthesis, netlist and check
# ------------------------------------------------------------------------------

TRIMDEC_RTL   := rtl/unaref_trimdec.sv
TRIMDEC_SYNTH := scripts/synth_trimdec.tcl
TRIMDEC_NET   := scripts/trimdec_spice.tcl
TRIMDEC_DIR   := $(BUILD)/trimdec
TRIMDEC_JSON  := $(TRIMDEC_DIR)/unaref_trimdec.json
TRIMDEC_GATES := $(TRIMDEC_DIR)/unaref_trimdec.v
TRIMDEC_SPICE := $(BUILD)/spice/unaref_trimdec.spice
TRIMDEC_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
TRIMDEC_LIB   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: trimdec trimdec-check
all: trimdec

trimdec: $(TRIMDEC_SPICE)

# abc can hang when TMPDIR is long, so it is pinned to /tmp.
$(TRIMDEC_JSON) $(TRIMDEC_GATES) &: $(TRIMDEC_RTL) $(TRIMDEC_SYNTH) $(TRIMDEC_LIB)
	@mkdir -p $(TRIMDEC_DIR)
	TMPDIR=/tmp yosys -q -l $(TRIMDEC_DIR)/synth.log \
	    -p "tcl $(TRIMDEC_SYNTH) $(TRIMDEC_RTL) $(TRIMDEC_DIR)" \
	    || { rm -f $(TRIMDEC_DIR)/*.part; exit 1; }

# Yosys writes the subcircuit, with the cells' pins in the kit's order.
$(TRIMDEC_SPICE): $(TRIMDEC_GATES) $(TRIMDEC_NET) $(TRIMDEC_CELLS)
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(TRIMDEC_DIR)/spice.log \
	    -p "tcl $(TRIMDEC_NET) $< $(TRIMDEC_CELLS) $@" \
	    || { rm -f $@ $@.part $@.cells; exit 1; }

trimdec-check: $(TRIMDEC_SPICE)
	TRIMDEC_SPICE=$(abspath $(TRIMDEC_SPICE)) TRIMDEC_RUN_DIR=$(abspath $(TRIMDEC_DIR)/check) \
	    $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_trimdec.py
