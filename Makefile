# ------------------------------------------------------------------------------
# Makefile  Build, simulate and sign off unaref
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
PYTHON    ?= python3
BUILD     := build

export PDK_ROOT PDK

.PHONY: all test clean
all:

include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
SIGNOFF_CONFIGS := $(sort $(wildcard signoff/*.toml))
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: deps pytest signoff
test: pytest signoff

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

pytest: deps all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs, so one verdict does not hide the others; any
# failure fails the target.
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status
