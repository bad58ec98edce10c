# ----------------------------------------------------------------------------
# config.mk    ORFS settings of pll_ctrl on sky130hd
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(ROOT_DIR)/rtl/pll_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/pll_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The project's ss corner is 1.71 V and 125 C and its ff corner 1.89 V and
# -40 C. The kit has no hd Liberty at either, so the nearest pessimistic views
# are taken: ss at 100 C and 1.60 V (the only hot ss view) and ff at -40 C and
# 1.95 V (the ff view nearest 1.89 V).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Implementation
# ----------------------------------------------------------------------------
# The kit's full-adder cells made the Gray-count subtraction too slow for the
# half period from the falling to the rising edge of clk_ref, so ABC maps it.
export SYNTH_ARGS        = -noabc
export ADDER_MAP_FILE   :=

# A margin keeps the edge stripes of the grid clear of the pins.
export CORE_UTILIZATION  = 40
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60
export OR_SEED           = 42

# Setup is repaired to 0.3 ns of slack, because a repair aimed at 0 left the
# half-period count path only 0.13 ns after routing.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1

# conb_1 beside some cells breaks npc.2, so every legalisation pads it.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# worst slack at each corner and unrouted nets, for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
