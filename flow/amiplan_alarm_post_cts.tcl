# amiplan alarm after the clock tree

# restore the clocks, now propagated over their wires
source $::env(ALARM_ROOT)/flow/amiplan_alarm.sdc
set_propagated_clock [all_clocks]
set ::clock_tree_built 1

# repair timing around the kept nets, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
