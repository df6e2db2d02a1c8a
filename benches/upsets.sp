* amiplan upsets bench
.include cells/amiplan_handshake.spice
.include cells/amiplan.spice
.include benches/supplies.spice
.include benches/env.spice
.include benches/stim/upsets.spice

* integrate with Gear and bypass settled devices
* The one run carries 150 handshake pairs, which trapezoidal integration at
* trtol=1 could not fit in the bench's CPU budget. On a short run at tt, edges
* moved by at most 26 ps against trapezoidal integration at trtol=0.5.
.options klu method=gear trtol=7 bypass=1
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
set nodes = ( v(vdd_src) v(vlogic_src) v(rst_n) v(req) v(ack) v(xdut.eval) v(s_t) v(s_f) v(d_t) v(d_f) v(p_t) v(p_f) v(qs_t) v(qs_f) v(qd_t) v(qd_f) v(qp_t) v(qp_f) v(alarm) v(flag_n) )
let count = length(pulse_phase)
echo upsets: $&count pulses, one slot each after a clean slot

* list the flattened netlist
* A pulse source on a misspelled inner node makes a new node without an
* error, so the measurement checks every pulsed node against this listing.
listing runable > upsets_listing.txt

* run up to the end of the clean slot's first evaluate
* The whole bench is this one transient. It pauses here so that the pulses
* can be placed inside evaluate as this corner times it.
save $nodes
stop when time > $&calibrate_at
tran 50p $&stop_at 0 2n uic
let supply = @vdd[pwl]
let half = supply[length(supply) - 1] / 2
let evaluating = (v(xdut.eval) gt half) * (time gt clean_req_rise)
let requesting = (v(req) gt half) * (time gt clean_req_rise)
let eval_edge = minimum(time + 1 - evaluating)
let fall_edge = maximum(time * requesting)
echo upsets: clean evaluate from $&eval_edge to $&fall_edge s
set eval_text = "$&eval_edge"
set fall_text = "$&fall_edge"
set run_plot = $curplot
setplot const
let eval_at = $eval_text
let fall_at = $fall_text

* place every pulse at its phase of its own evaluate
* A source altered in mid-run sets a breakpoint only at its first corner
* ahead, and then at each next corner once the run stands exactly on the one
* before. A time point that lands a few fs short of a corner breaks that
* chain, so three zero sources mark the start, top and finish of each pulse,
* each as its own first corner. The corners go in as a vector, since a
* substituted value keeps only six digits, which is 10 ps this far into the
* run.
let start = pulse_shift + eval_at + pulse_phase * (fall_at - eval_at - pulse_width)
let peak = 2 * (2 * pulse_raise - 1) * pulse_charge / pulse_width
let corners = vector(8) * 0
let index = 0
while index < count
  let corners[0] = start[index] - pulse_width[index]
  let corners[2] = start[index]
  let corners[4] = start[index] + pulse_width[index] / 5
  let corners[5] = peak[index]
  let corners[6] = start[index] + pulse_width[index]
  alter iu_{$&index} pwl = corners
  let marker = vector(4) * 0
  let marker[0] = corners[2]
  let marker[2] = corners[2] + 1e-9
  alter iu_{$&index}_start pwl = marker
  let marker[0] = corners[4]
  let marker[2] = corners[4] + 1e-9
  alter iu_{$&index}_top pwl = marker
  let marker[0] = corners[6]
  let marker[2] = corners[6] + 1e-9
  alter iu_{$&index}_finish pwl = marker
  let index = index + 1
end
set nobreak
set width = 200
print start pulse_width pulse_charge peak > upsets_applied.txt
echo upsets: placed $&count pulses

* run on to the last slot's reset
setplot $run_plot
delete all
resume
wrdata upsets.dat $nodes
echo upsets: run ends at $&stop_at s
.endc
.end
