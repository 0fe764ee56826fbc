# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the trim decoder
# ------------------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
ifndef UNAREF_ROOT
UNAREF_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
UNAREF_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = unaref_trimdec
export DESIGN_NICKNAME    = unaref_trimdec
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(UNAREF_ROOT)/rtl/unaref_trimdec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(UNAREF_ROOT)/flow/unaref_trimdec.sdc

# Slow and fast corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(UNAREF_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(UNAREF_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.5

# Run
export NUM_CORES          = 2

# Slack of each endpoint at each corner, read by scripts/flow_bench.py
export POST_FINAL_REPORT_TCL = $(UNAREF_ROOT)/flow/final_slack.tcl
