# ------------------------------------------------------------------------------
# datasheet.mk  Datasheet curves, row table and area from recorded runs
# ------------------------------------------------------------------------------
# DATASHEET_RUN is the folder of a whole `signoff run signoff/unaref.toml`, and
# DATASHEET_NAME says in the datasheet which run that was. The curves also need
# `make run`, `make psrr-plot` and `make yield`.

DATASHEET_RUN  ?= $(BUILD)/signoff/unaref
DATASHEET_CORE ?= $(BUILD)/signoff/unaref_core
DATASHEET_FLOW ?= $(BUILD)/flow
DATASHEET_NAME ?=

.PHONY: datasheet
datasheet:
	@test -n "$(DATASHEET_NAME)" || { echo "datasheet: set DATASHEET_NAME to the run's name" >&2; exit 1; }
	@test -f $(YIELD_CSV) || { echo "datasheet: $(YIELD_CSV) is missing (make yield)" >&2; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py --signoff $(DATASHEET_RUN) --psrr $(PSRR_OUT)/spec/psrr_ac \
	    --main-run $(RUN_DIR) --yield-run $(YIELD_CSV) --out doc/img
	$(PYTHON) scripts/datasheet_table.py $(DATASHEET_RUN) --name "$(DATASHEET_NAME)" --out doc/datasheet_rows.rst
	core_area=$$($(PYTHON) -c "import json,sys; print(json.load(open(sys.argv[1]))['figures']['unaref_core.area_um2'])" \
	    $(DATASHEET_CORE)/report.json) && \
	decoder_area=$$($(PYTHON) -c "import json,glob,sys; print(json.load(open(glob.glob(sys.argv[1])[0]))['floorplan__design__die__area'])" \
	    "$(DATASHEET_FLOW)/logs/sky130hd/unaref_trimdec/base/2_1_floorplan.json") && \
	$(PYTHON) scripts/area_estimate.py $(addprefix $(BUILD)/xschem/,unaref_amp.spice unaref_bias.spice unaref_start.spice unaref_pins.spice) \
	    --core-devices $(BUILD)/xschem/unaref_core.spice --core-area $$core_area --decoder-area $$decoder_area \
	    > doc/datasheet_area.txt
