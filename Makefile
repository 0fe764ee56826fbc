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
