# ------------------------------------------------------------------------------
# model.mk  Model parameters at tt and the trim-coverage yield
# ------------------------------------------------------------------------------

MODEL_RUN     := $(BUILD)/model/tt_run
MODEL_PARAMS  := $(BUILD)/model/tt/model_params.json
MODEL_SOURCES := rtl/unaref_model.sv rtl/unaref_trimdec.sv scripts/model_bench.py scripts/model_blocks.py \
                 scripts/model_twin.py scripts/pnp_fit.py scripts/trim_bench.py
YIELD_SAMPLES ?= 100000
YIELD_SEED    ?= 1
YIELD_OUT     := $(BUILD)/model/yield.txt
YIELD_CSV     := $(BUILD)/model/yield.csv

# A trim bench mismatch run folder (signoff sim ... trim --samples 30) to compare with
TRIM_SAMPLES  ?=

.PHONY: model-params yield

model-params: $(MODEL_PARAMS)

# The parameters are those of the model bench's own block decks at tt.
$(MODEL_PARAMS): $(MODEL_SOURCES) | netlists layout
	rm -rf $(MODEL_RUN)
	@mkdir -p $(dir $(MODEL_RUN))
	signoff sim signoff/unaref.toml model --corner tt --samples 0 -j 2 --out $(MODEL_RUN) \
	    > $(MODEL_RUN).log 2>&1 || { tail -n 20 $(MODEL_RUN).log; exit 1; }
	@mkdir -p $(dir $@)
	cp $(MODEL_RUN)/spec/model/tt/model_params.json $@

yield: $(MODEL_PARAMS) scripts/yield.py
	$(PYTHON) scripts/yield.py $(MODEL_PARAMS) --samples $(YIELD_SAMPLES) --seed $(YIELD_SEED) \
	    $(if $(TRIM_SAMPLES),--transistors $(TRIM_SAMPLES)) --out $(YIELD_OUT) --csv $(YIELD_CSV)
