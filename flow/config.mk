export DESIGN_NAME = trim_ctrl
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/trim_ctrl.sv)
export SDC_FILE      = $(FLOW_CONFIG_DIR)/trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs only the corners it is given, so both extremes are loaded.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 100 ps, because the flow's two-corner session and a single-corner timing
# differ by some picoseconds.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core spans two met4 and two met5 stripes of the platform grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.35
