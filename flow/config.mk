# kunpipe controller on sky130hd

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/controller.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# Sign-off corners, each repaired by the flow
# The slow library is ss at -40 C and 1.60 V, below the converter's 1.7 V slow corner, and the
# fast one ff at -40 C and 1.95 V, above its 1.9 V fast corner.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export CORE_MARGIN = 4
