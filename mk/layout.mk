# ------------------------------------------------------------------------------
# layout.mk  Core layout from the Magic script, and its picture
# ------------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_DIR   := $(BUILD)/layout
LAYOUT_GDS   := $(LAYOUT_DIR)/unaref_core.gds
LAYOUT_TABLE := layout/unaref_core_devices.tcl
LAYOUT_PNG   := doc/img/unaref_core_layout.png
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-png
all: layout

layout: $(LAYOUT_GDS)

layout/unaref_core_devices.tcl: scripts/core_table.py scripts/gen_core.py
	$(PYTHON) scripts/core_table.py $@

# Magic exits 0 after a script error, so the GDS is removed first and checked after.
$(LAYOUT_GDS): layout/unaref_core.tcl $(LAYOUT_TABLE)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/unaref_core.tcl \
	    > $(LAYOUT_DIR)/magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see $(LAYOUT_DIR)/magic.log" >&2; exit 1; }

layout-png: $(LAYOUT_GDS)
	@mkdir -p $(dir $(LAYOUT_PNG))
	$(PYTHON_KLAYOUT) scripts/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)
