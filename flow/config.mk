# trim search on sky130hd
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/../rtl/trim_search.sv
export SDC_FILE = $(FLOW_ROOT)/constraint.sdc
export SYNTH_ARGS = -noabc

# slow and fast Liberty, so the flow repairs both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
