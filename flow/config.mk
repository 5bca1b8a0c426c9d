# ---------------------------------------------------------------------------
# config.mk    ORFS configuration of winlux_test on sky130hd
# ---------------------------------------------------------------------------
# The driver copies this file, the SDC and the RTL into one run folder.
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
WINLUX_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = winlux_test
export DESIGN_NICKNAME    = winlux_test
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DESIGN_DIR)/winlux_test.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WINLUX_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WINLUX_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.50

# Routing
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Timing repair
# Hold is repaired 50 ps past zero, so that the final extraction and the
# per-corner check after it keep a positive hold slack.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100
