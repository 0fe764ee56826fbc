# ------------------------------------------------------------------------------
# pnp.mk  Core PNP Vbe sweep and bandgap fit
# ------------------------------------------------------------------------------

PNP_RUN   := $(BUILD)/pnp/tt
PNP_LIB   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: pnp

# The signoff tool adds the same header itself, so the deck carries no models.
pnp: benches/pnp.sp scripts/pnp_fit.py
	mkdir -p $(PNP_RUN)
	rm -f $(PNP_RUN)/pnp_vbe.txt $(PNP_RUN)/pnp_fit.json
	{ head -n 1 benches/pnp.sp; \
	  echo ".lib $(PNP_LIB) tt"; \
	  echo ".temp 27"; \
	  echo ".param vdd=1.8"; \
	  tail -n +2 benches/pnp.sp; } > $(PNP_RUN)/pnp.sp
	cd $(PNP_RUN) && ngspice -b pnp.sp > pnp.log 2>&1 || { tail -n 20 pnp.log; exit 1; }
	grep -E '^vbe_q[12]_27c_mv = ' $(PNP_RUN)/pnp.log
	$(PYTHON) scripts/pnp_fit.py $(PNP_RUN)/pnp_vbe.txt --json $(PNP_RUN)/pnp_fit.json
