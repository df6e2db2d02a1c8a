* amiplan charge bench
.include cells/amiplan_handshake.spice
.include cells/amiplan.spice
.include benches/supplies.spice
.include benches/env.spice
.include benches/driver.spice

* walk every ordered pair of vectors once
.model sequencer d_state clk_delay=1p reset_delay=1p reset_state=0
+ state_file="$ROOT/benches/stim/charge.state"
.model req_delay d_buffer rise_delay=210p fall_delay=300p

.options klu trtol=1
.tran 50p 600n uic
.control
set nodes = ( v(vdd_src) v(vdd) v(vlogic_src) v(valarm) v(alarm) v(flag_n) v(req) v(ack) )
save $nodes v(done)
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata charge.dat $nodes
.endc
.end
