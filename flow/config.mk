# ============================================================================
# config.mk    goomho_counter through the stock OpenROAD flow on sky130hd
# ============================================================================
# Run as make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk with
# WORK_HOME outside the sources (scripts/flow_bench.tcl does this).

# sources
GOOMHO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GOOMHO_ROOT := $(abspath $(GOOMHO_FLOW)/..)
PDK_ROOT    ?= /opt/pdk
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = goomho_counter
export DESIGN_NICKNAME = goomho_counter
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(GOOMHO_ROOT)/rtl/goomho_counter.sv
export SDC_FILE           = $(GOOMHO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners: the flow repairs slow and fast, with the kit's Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired 0.1 ns past zero, for the 5 % derate
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65

# repeatable runs
export OR_SEED   = 1
export NUM_CORES = 2
