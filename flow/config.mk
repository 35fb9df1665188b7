flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ashkip_ctrl
export DESIGN_NICKNAME = ashkip_ctrl
export PLATFORM = sky130hd

# the project's own gate netlist, which both control views simulate
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/ashkip_ctrl.v
export SDC_FILE = $(flow_dir)/constraint.sdc

# the cts stage unsets SDC_FILE, and post_cts.tcl reads the constraints again
export ASHKIP_SDC = $(flow_dir)/constraint.sdc

# The kit's Liberty has no 1.62 V, 1.98 V or 125 C view. This block times worse at -40 C than
# at 100 C for both setup (1.60 V) and hold (1.95 V), so both corners are cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the final timing extracts each corner's wires with the kit's own rules, max RC at slow, min at fast
rcx_dir = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(rcx_dir)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(rcx_dir)/rules.openrcx.sky130A.min.calibre

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export NUM_CORES = 2

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# port delays count from the built tree, so timing is repaired after post_cts.tcl reads the SDC again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl
