export DESIGN_NAME = control
export PLATFORM    = sky130hd

CONTROL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(CONTROL_DIR)/../../rtl/control.sv)
export SDC_FILE      = $(CONTROL_DIR)/constraint.sdc

# CORNERS
# The kit's views just outside the macro's 1.62 to 1.98 V and 0 to 70 C. No fast view
# goes above 1.95 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# REPORTS
export POST_FINAL_REPORT_TCL = $(CONTROL_DIR)/slack.tcl
