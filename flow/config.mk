# hesfuse_sequencer in the stock OpenROAD flow, sky130hd (flow/run_flow.sh sets SEQUENCER_ROOT)
export DESIGN_NAME = hesfuse_sequencer
export DESIGN_NICKNAME = hesfuse_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/hesfuse_sequencer.sv
export VERILOG_INCLUDE_DIRS = $(SEQUENCER_ROOT)/benches
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
