# amiplan alarm constraints

# handshake figures in ns, from the timing bench
# Each is the least over the five corners, their mismatch samples and the
# crossing ff at 1.98 V and -40 C, which gives them all with its 30 samples.
# They are rounded down to 10 ps, except the rail margin, which is kept to
# the picosecond because the rails' capture at the slow corner sets the
# block's setup slack.
set handshake 3.75
set ack_after_req 1.23
set rail_margin 0.378
set rail_hold 0.81

# rail, ack and req edges, 10 to 90%, the slowest of ss_cold and ff_hot
# flag_n's edge is not measured yet, so the rails' edge stands for it.
set rail_transition 0.13
set ack_transition 0.14
set req_transition 0.73

# release of rst_n before the first req rise, as in the startup bench
set reset_lead 2.5

# clocks
# req clocks the arming flip-flop. ack clocks the capture and sticky
# registers one handshake apart, and rises ack_after_req after req.
create_clock -name req -period $handshake -waveform [list 0 [expr {$handshake / 2}]] [get_ports req]
create_clock -name ack -period $handshake \
  -waveform [list $ack_after_req [expr {$ack_after_req + $handshake / 2}]] [get_ports ack]
set_input_transition $req_transition [get_ports req]
set_input_transition $ack_transition [get_ports ack]

# rails settle rail_margin before ack rise and hold until after req falls
set rails [get_ports {s_t s_f d_t d_f p_t p_f}]
set_input_delay -clock ack -max [expr {$handshake - $rail_margin}] $rails
set_input_delay -clock ack -min $rail_hold $rails
set_input_transition $rail_transition $rails

# reset
# rst_n comes from a latch of the environment, as in the benches. It is
# timed from the ack edge that precedes its release, so that the next req
# rise follows reset_lead later and the next ack rise ack_after_req after
# that. The release comes while req and ack are low, so no removal check
# applies.
set_driving_cell -lib_cell sky130_fd_sc_hd__dlxtp_1 -pin Q [get_ports rst_n]
set_input_delay -clock ack -max [expr {$handshake - $ack_after_req - $reset_lead}] [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# checker flag
# flag_n is asynchronous: the checker pulls it low at any time in a request
# and holds it low at least 1.28 ns, and only the event latch reads it, a
# gate loop that static timing does not judge, so no path from it is timed.
set_input_transition $rail_transition [get_ports flag_n]
set_false_path -from [get_ports flag_n]

# alarm, about one flip-flop input of the host
# The alarm is a sticky level that the host reads without a clock.
set_load 0.002 [get_ports alarm]
set_false_path -to [get_ports alarm]

# derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cut the event latch's loop on both of its arcs
# The event latch is a set-dominant latch made of gates. Static timing can't
# judge it, so every arc of its loop is disabled, found from the loop's named
# net. Both arcs of a two-gate loop are named, because the timer may cut
# either one.
proc cut_loop {net} {
  set driver [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
  set driver_name [get_full_name $driver]
  set driver_output [get_pins -of_objects $driver -filter "direction == output"]
  set cut 0
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    set output [get_pins -of_objects $cell -filter "direction == output"]
    set back [expr {[get_full_name $cell] eq $driver_name}]
    if {!$back} {
      foreach next [get_pins -quiet -of_objects [get_nets -of_objects $output] -filter "direction == input"] {
        if {[get_full_name [get_cells -of_objects $next]] eq $driver_name} {
          set_disable_timing -from [get_property $next lib_pin_name] \
            -to [get_property $driver_output lib_pin_name] $driver
          incr cut
          set back 1
        }
      }
    }
    if {$back} {
      set_disable_timing -from [get_property $load lib_pin_name] \
        -to [get_property $output lib_pin_name] $cell
      incr cut
    }
  }
  return $cut
}

set loop_arcs 0
foreach net [get_nets event_flag] {
  incr loop_arcs [cut_loop $net]
}

# stop on a netlist whose loop no longer matches the block's one latch
# The event latch is a NAND2 of event_flag and rst_n into the OAI21 that
# drives event_flag, a loop of two arcs.
if {$loop_arcs != 2} {
  error "amiplan_alarm.sdc cut $loop_arcs loop arcs, not 2"
}
