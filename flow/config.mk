# MASCAL calibration sequencer: design configuration for the kit's stock
# OpenROAD-flow-scripts (platform sky130hd). flow/run.sh passes this file as
# DESIGN_CONFIG and runs the flow outside $FLOW_HOME (WORK_HOME).

MASCAL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
MASCAL_ROOT := $(abspath $(MASCAL_FLOW_DIR)/..)

export DESIGN_NAME = mascal_fsm
export DESIGN_NICKNAME = mascal_fsm
export PLATFORM = sky130hd

# SystemVerilog through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(MASCAL_ROOT)/rtl/mascal_fsm.sv
export SDC_FILE = $(MASCAL_FLOW_DIR)/mascal_fsm.sdc

# A small die: 48 registers and their logic come to about 3,000 um2 of cells
# after repair, 39 % of this core
export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.55

# Repair at both of sign-off's corners, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is the only tight check at 1 MHz: repair it with 250 ps to spare,
# so that the 5 % derate of flow/sta.tcl leaves hold slack
export HOLD_SLACK_MARGIN = 0.25

