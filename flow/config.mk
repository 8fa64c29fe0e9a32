# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of lcvco_search
# ----------------------------------------------------------------------------
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = lcvco_search
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/lcvco_search.sv
export SDC_FILE           = $(PROJECT)/flow/lcvco_search.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC's first clock is clk_ref, so ABC is given clk_div's period
export ABC_CLOCK_PERIOD_IN_PS = 2500

# The platform's adder map gives ripple chains of ha and fa cells, which miss
# 2.5 ns in the edge counters at ss_n40C_1v60. ABC's own adders meet it.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS                = ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95
export SS_100C_1V60_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SS_N40C_1V60_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FF_N40C_1V95_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
