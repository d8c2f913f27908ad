# Sequencer on the stock ORFS flow
HCIPUF_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
HCIPUF_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = hcipuf_sequencer
export DESIGN_NICKNAME = hcipuf_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HCIPUF_ROOT)/rtl/hcipuf_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = PRESCALE 30
export SDC_FILE           = $(HCIPUF_ROOT)/flow/hcipuf_sequencer.sdc

# Repair at both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HCIPUF_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HCIPUF_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
