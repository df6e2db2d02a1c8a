# amiplan alarm flow settings

export DESIGN_NAME = amiplan_alarm
export PLATFORM = sky130hd

# place the Yosys netlist that the transistor benches simulate
export SYNTH_NETLIST_FILES = $(ALARM_NETLIST)
export VERILOG_FILES = $(ALARM_ROOT)/rtl/amiplan_alarm.sv
export SDC_FILE = $(ALARM_ROOT)/flow/amiplan_alarm.sdc

# time the slow and fast Liberty corners
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# keep the rails, req and ack as they were synthesised
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(ALARM_ROOT)/flow/amiplan_alarm_keep.tcl

# build no clock tree, and repair timing once the clocks are back
export PRE_CTS_TCL = $(ALARM_ROOT)/flow/amiplan_alarm_pre_cts.tcl
export POST_CTS_TCL = $(ALARM_ROOT)/flow/amiplan_alarm_post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
