* amiplan model, array run

* run the eight vectors back to back with the timing bench's driver
.model sequencer d_state clk_delay=1p reset_delay=1p reset_state=0 state_file="array.state"
.model req_delay d_buffer rise_delay=210p fall_delay=300p

* stop 1 ns after req falls on the last vector
* Vector 7 is the last one. Its evaluate window closes before req falls, and the
* precharge windows are taken from the vectors before it.
Alast [running bit_a bit_b bit_c] last_vector gate_and
Aarm last_vector drive_req null null last_seen null arm_flop
.model arm_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p
Anreq drive_req req_low gate_not
Afinish [last_seen req_low] finish_raw gate_and
Afinish_late finish_raw finish_late finish_delay
.model finish_delay d_buffer rise_delay=1n fall_delay=1p
Afinish_level [finish_late] [stop] finish_level
.model finish_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.options klu trtol=1
.tran 50p 70n uic
.control
set num_threads=1
set nodes = ( v(vdd_src) v(vdd) v(vlogic_src) v(req) v(ack) v(flag_n) v(alarm) v(s_t) v(s_f) v(d_t) v(d_f) v(p_t) v(p_f) )
save $nodes v(stop)
stop when v(stop) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata array.dat $nodes
.endc
