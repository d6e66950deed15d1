# Funistim logic on sky130hd

export DESIGN_NAME     = funistim_ctrl
export DESIGN_NICKNAME = funistim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/funistim_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both library corners, because the stock flow repairs only the corners it loads.
# The slow library covers 85 C at 1.62 V, and the fast one is the kit's fastest, at 1.95 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Report power at typical as well, outside the repaired corners
export TYPICAL_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Leave the router room. At 55% the detailed router spent 27 iterations on
# four violations, about 8 minutes for this small block.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair hold past zero to cover the gap to a one-corner timer
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1
