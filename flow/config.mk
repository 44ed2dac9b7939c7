export DESIGN_NAME = pump_ctrl
export PLATFORM = sky130hd

# the netlist that every loop bench simulates, not a second synthesis
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/pump_ctrl.v
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pump_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/pump_ctrl.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# the power stripes on met4 and met5 are 27 um apart
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_clock_input.tcl
