$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = trim_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corner it is given, so both extremes are loaded for every step.
# Each view lies beyond the specification's 1.71 to 1.89 V and -20 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.4

# HOOKS
export TRIM_LOGIC_SDC := $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/restore_clock.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
