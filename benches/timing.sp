* amiplan timing bench
.include cells/amiplan_handshake.spice
.include cells/amiplan.spice
.include benches/supplies.spice
.include benches/env.spice
.include benches/driver.spice

* run the eight vectors back to back
.model sequencer d_state clk_delay=1p reset_delay=1p reset_state=0
+ state_file="$ROOT/benches/stim/timing.state"
.model req_delay d_buffer rise_delay=210p fall_delay=300p

.options klu trtol=1
.tran 50p 70n uic
.control
set nodes = ( v(vdd_src) v(vlogic_src) v(alarm) v(flag_n) v(req) v(ack) v(s_t) v(s_f) v(d_t) v(d_f) v(p_t) v(p_f) v(xdut.eval) v(xdut.xand.line0) v(xdut.xand.line1) v(xdut.xand.line2) v(xdut.xand.line3) v(xdut.xand.line4) v(xdut.xand.line5) v(xdut.xand.line6) v(xdut.xand.line7) v(xdut.term0) v(xdut.term1) v(xdut.term2) v(xdut.term3) v(xdut.term4) v(xdut.term5) v(xdut.term6) v(xdut.term7) )
save $nodes v(done)
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata timing.dat $nodes
.endc
.end
