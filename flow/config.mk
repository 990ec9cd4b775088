# OpenROAD flow of dubhe_ctrl

export DESIGN_NAME = dubhe_ctrl
export DESIGN_NICKNAME = dubhe_ctrl
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dubhe_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/dubhe_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the slow and fast corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Leave the other cores to the simulations that share the machine
export NUM_CORES = 2

# Report each corner on its own after the final extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
