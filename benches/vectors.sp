* amiplan vectors bench
.include cells/amiplan_handshake.spice
.include cells/amiplan.spice
.include benches/supplies.spice
.include benches/env.spice
.include benches/driver.spice

* hold each of the eight vectors 200 ns
.model sequencer d_state clk_delay=1p reset_delay=1p reset_state=0
+ state_file="$ROOT/benches/stim/vectors.state"
.model req_delay d_buffer rise_delay=210p fall_delay=200n

.options klu trtol=1
.tran 50p 1.75u 0 2n uic
.control
set nodes = ( v(vdd_src) v(vlogic_src) v(alarm) v(flag_n) v(req) v(ack) v(s_t) v(s_f) v(d_t) v(d_f) v(p_t) v(p_f) v(qs_t) v(qs_f) v(qd_t) v(qd_f) v(qp_t) v(qp_f) )
save $nodes v(done)
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata vectors.dat $nodes
.endc
.end
