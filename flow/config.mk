# Power sequencer on sky130hd
export DESIGN_NAME = persist_power_sequencer
export DESIGN_NICKNAME = persist_power_sequencer
export PLATFORM = sky130hd

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(DESIGN_DIR)/persist_power_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/persist_power_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both Liberty corners that sign-off uses, so repair sees slow setup and fast hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The power straps need a core wider than their 27 um pitch, whatever the cell count
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
