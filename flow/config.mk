# OpenROAD-flow-scripts configuration of stillwake_seq on sky130hd

export DESIGN_NAME = stillwake_seq
export DESIGN_NICKNAME = stillwake_seq
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/stillwake_seq.sv
export SDC_FILE = $(DESIGN_DIR)/stillwake_seq.sdc

# Timing corners
# At 1.60 V the ss library at -40 C is slower for this block than the one at 100 C, and ff at -40 C and 1.95 V
# gives the least hold slack. The kit has no Liberty above 100 C, so 125 C itself is not timed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
