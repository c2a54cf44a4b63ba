export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(REPO_DIR)/rtl/ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit has no library at 1.62 V or 1.98 V. The slow corner is taken at 1.60 V
# and 100 C, below the converter's ss supply and above its temperatures, and the
# fast one at 1.95 V and -40 C, the kit's fastest library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# ROUTING
export OR_SEED = 7
