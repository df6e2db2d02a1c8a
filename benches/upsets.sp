* amiplan upsets bench
.include cells/amiplan_handshake.spice
.include cells/amiplan.spice
.include benches/supplies.spice
.include benches/env.spice
.include benches/stim/upsets.spice

.options klu trtol=1
.control
set wr_singlescale
set wr_vecnames
set nodes = ( v(vdd_src) v(req) v(ack) v(xdut.eval) v(s_t) v(s_f) v(d_t) v(d_f) v(p_t) v(p_f) )

* read the supply level and the rail waveform
* A rail that stays low keeps the times of the rising waveform with every
* level set to zero.
let supply = @vdd[pwl]
let half = supply[length(supply) - 1] / 2
let rise = @vda_t[pwl]
let point = vector(length(rise))
let low = rise * (1 - point + 2 * floor(point / 2))
let count = length(pulse_vector)
echo upsets: $&count pulses

* list the flattened netlist
* A pulse source on a misspelled inner node makes a new node without an
* error, so the measurement checks every pulsed node against this listing.
listing runable > upsets_listing.txt

* run vector 0 clean
* Each run stops at the first point after req falls with ack high. A run
* whose ack has not risen by then goes on until ack rises or the hang limit.
* The time clause warns that its breakpoint lies in the past of the previous
* run, which is harmless.
let rail = 0
foreach name a_t a_f b_t b_f c_t c_f
  if rail_levels[rail] > 0.5
    alter vd$name pwl = [ $&rise ]
  else
    alter vd$name pwl = [ $&low ]
  end
  let rail = rail + 1
end
save $nodes
stop when time > $&req_high when v(req) < $&half when v(ack) > $&half
tran 50p $&hang_limit 0 100p
wrdata upsets_clean.dat $nodes
echo upsets: clean run of vector 0

* place the pulses between eval rise and req fall
* The first saved point above vdd/2 and the last before req falls keep every
* pulse inside evaluate without a meas, whose result would read as a figure.
let evaluating = (v(xdut.eval) gt half) * (time gt handshake_start)
let requesting = (v(req) gt half) * (time gt req_high)
let eval_edge = minimum(time + 1 - evaluating)
let fall_edge = maximum(time * requesting)
set eval_text = "$&eval_edge"
set fall_text = "$&fall_edge"
delete all
destroy all
setplot const
let eval_at = $eval_text
let fall_at = $fall_text
echo index start width charge peak > upsets_applied.txt

* inject one pulse a run
let index = 0
while index < count
  let vector = pulse_vector[index]
  let rail = 0
  foreach name a_t a_f b_t b_f c_t c_f
    if rail_levels[6 * vector + rail] > 0.5
      alter vd$name pwl = [ $&rise ]
    else
      alter vd$name pwl = [ $&low ]
    end
    let rail = rail + 1
  end
  let width = pulse_width[index]
  let charge = pulse_charge[index]
  let start = eval_at + pulse_phase[index] * (fall_at - eval_at - width)
  let top = start + width / 5
  let finish = start + width
  let peak = 2 * (2 * pulse_raise[index] - 1) * charge / width
  let choice = pulse_source[index]
  set source = $pulse_sources[$&choice]
  set node = $pulse_nodes[$&choice]
  alter $source pwl = [ 0 0 $&start 0 $&top $&peak $&finish 0 ]
  save $nodes $node
  stop when time > $&req_high when v(req) < $&half when v(ack) > $&half
  tran 50p $&hang_limit 0 100p
  wrdata upsets_{$&index}.dat $nodes $node
  echo $&index $&start $&width $&charge $&peak >> upsets_applied.txt
  echo upsets: pulse $&index on $node
  alter $source pwl = [ 0 0 1n 0 ]
  delete all
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
