# wc_seq through the kit's stock OpenROAD flow (ORFS, sky130hd); benches/flow.py runs it
FLOW_INPUTS := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# design
export DESIGN_NAME = wc_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_INPUTS)../rtl/wc_seq.sv
export SDC_FILE = $(FLOW_INPUTS)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners: the kit's slowest and fastest views near the supply's ends (at 1.60 V the cold
# view is slower than the hot one)
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
