# clkready on sky130hd, stock OpenROAD flow
VANXO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = clkready
export DESIGN_NICKNAME = clkready
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(VANXO_ROOT)/rtl/clkready.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VANXO_ROOT)/flow/clkready.sdc

# Slow and fast corners over the macro's supply and temperature
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# About 80 cells; the die holds two met4 and met5 straps of the stock grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0
export PLACE_DENSITY = 0.5

export OR_SEED = 1
