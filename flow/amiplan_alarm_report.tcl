# amiplan alarm flow report

set results $::env(RESULTS_DIR)

# load the routed block at both Liberty corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(ALARM_ROOT)/flow/amiplan_alarm.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

proc figure {name value} {
  puts "flow_report: $name $value"
}

# report the worst slack of each corner
foreach corner {slow fast} {
  figure setup_slack_$corner [sta::worst_slack -corner $corner -max]
  figure hold_slack_$corner [sta::worst_slack -corner $corner -min]
}

# count electrical and antenna violations and a broken placement
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
sta::with_output_to_variable fanout { report_check_types -max_fanout -violators }
figure fanout_violations [regexp -all -line {VIOLATED} $fanout]
figure antenna_violations [check_antennas]
figure placement_violations [catch {check_placement}]

# count signal nets with pins on two or more cells but no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
figure unrouted_nets $unrouted

# count loops that the timer cut at an arc the SDC does not name
sta::with_output_to_variable edges { report_disabled_edges }
set stray_cuts 0
foreach line [split $edges "\n"] {
  if {[string match "* loop" $line] && ![string match "*constraint*" $line]} {
    incr stray_cuts
  }
}
figure unnamed_loop_cuts $stray_cuts

# list the cell and pin that each rail drives, and count what flag_n and ack
# drive
foreach port {s_t s_f d_t d_f p_t p_f} {
  set loads {}
  foreach pin [get_pins -of_objects [get_nets $port] -filter "direction == input"] {
    set cell [get_name [get_lib_cells -of_objects [get_cells -of_objects $pin]]]
    lappend loads "$cell/[get_property $pin lib_pin_name]"
  }
  figure rail_loads "$port [lsort $loads]"
}
figure flag_pins [llength [get_pins -of_objects [get_nets flag_n] -filter "direction == input"]]
set clock_pins 0
foreach pin [get_pins -of_objects [get_nets ack] -filter "direction == input"] {
  if {[get_property $pin is_register_clock]} {
    incr clock_pins
  }
}
figure ack_clock_pins $clock_pins

# count the logic cells and their area, leaving out taps and fill
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master isEndCap] || [string match "*tapvpwrvgnd*" [$master getName]]} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
figure cells $cells
figure cell_area_um2 [format %.2f $area]
set die [$block getDieArea]
figure die_area_um2 [format %.2f [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]
