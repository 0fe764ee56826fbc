# ------------------------------------------------------------------------------
# logic.mk  Decoder benches in Icarus and the OpenROAD flow
# ------------------------------------------------------------------------------

LOGIC_MODEL ?= rtl/unaref_model.sv

.PHONY: logic flow

logic:
	$(PYTHON) scripts/logic_bench.py --model $(LOGIC_MODEL) --work $(BUILD)/logic

flow:
	$(PYTHON) scripts/flow_bench.py --work $(BUILD)/flow
