* amiplan charge bench
.include cells/amiplan_handshake.spice
.include build/charge/amiplan_probe.spice
.include benches/supplies.spice
.include benches/env_io.spice
.include benches/driver.spice

* walk every ordered pair of vectors once
.model sequencer d_state clk_delay=1p reset_delay=1p reset_state=0
+ state_file="$ROOT/benches/stim/charge.state"
.model req_delay d_buffer rise_delay=210p fall_delay=300p

* array under test, with the checker's own supply current through a 0 V source
* The bench's copy of the array top (make build writes it from cells/amiplan.spice)
* gives the checker's vdd pin its own port. The array shunt still carries the checker.
Xdut a_t a_f b_t b_f c_t c_f req ack s_t s_f d_t d_f p_t p_f rst_n flag_n vdd 0 vlogic vdd_chk amiplan_probe
Vchk vdd vdd_chk 0

* bound the time step through each evaluate spike and each precharge peak
* The evaluate spike comes as the output rails rise, about 25 ps wide where the
* checker's rise nodes switch. Its window opens once any rail is past 0.2 vdd while
* req is driven high, and closes once a rail of every pair is past 0.8 vdd, or 1 ns
* after it opened. The precharge peak, about 200 ps wide, comes as the plane's lines
* refill after eval falls. Its window opens once eval is below 0.2 vdd while req is
* driven low, and closes once hit_term falls below 0.95 vdd, or 1 ns after it opened.
* Inside a window a gated ring sets a breakpoint every 2 spike_step (2 precharge_step),
* and ngspice's step cut after each breakpoint keeps every step within about
* spike_step (precharge_step). The post script prints the largest step around the peaks.
.param spike_step=2p
Arails_low [s_t s_f d_t d_f p_t p_f] [st_lo sf_lo dt_lo df_lo pt_lo pf_lo] rail_leave
.model rail_leave adc_bridge in_low={0.2*vdd} in_high={0.2*vdd} rise_delay=1p fall_delay=1p
Arails_high [s_t s_f d_t d_f p_t p_f] [st_hi sf_hi dt_hi df_hi pt_hi pf_hi] rail_arrive
.model rail_arrive adc_bridge in_low={0.8*vdd} in_high={0.8*vdd} rise_delay=1p fall_delay=1p
Aany_up [st_lo sf_lo dt_lo df_lo pt_lo pf_lo] any_up gate_or
As_up [st_hi sf_hi] s_up gate_or
Ad_up [dt_hi df_hi] d_up gate_or
Ap_up [pt_hi pf_hi] p_up gate_or
Aall_up [s_up d_up p_up] all_up gate_and
Aall_wait all_up all_wait gate_not
Aany_late any_up any_late timeout_delay
.model timeout_delay d_buffer rise_delay=1n fall_delay=1p
Aany_wait any_late any_wait gate_not
Awindow [drive_req any_up all_wait any_wait] window gate_and
Aring [window ring] ring ring_gate
.model ring_gate d_nand rise_delay={2*spike_step} fall_delay={2*spike_step}
Atick [ring] [tick] tick_level
.model tick_level dac_bridge out_low=0 out_high=1 t_rise={2*spike_step} t_fall={2*spike_step}
Rtick tick 0 1meg
.param precharge_step=10p
Aeval_low [xdut.eval] [eval_lo] eval_leave
.model eval_leave adc_bridge in_low={0.2*vdd} in_high={0.2*vdd} rise_delay=1p fall_delay=1p
Ahit_high [xdut.hit_term] [hit_hi] hit_stay
.model hit_stay adc_bridge in_low={0.95*vdd} in_high={0.95*vdd} rise_delay=1p fall_delay=1p
Aeval_down eval_lo eval_down gate_not
Areq_down drive_req req_down gate_not
Adown_late eval_down down_late timeout_delay
Adown_wait down_late down_wait gate_not
Apre_window [req_down eval_down hit_hi down_wait] pre_window gate_and
Apre_ring [pre_window pre_ring] pre_ring pre_ring_gate
.model pre_ring_gate d_nand rise_delay={2*precharge_step} fall_delay={2*precharge_step}
Apre_tick [pre_ring] [pre_tick] pre_tick_level
.model pre_tick_level dac_bridge out_low=0 out_high=1 t_rise={2*precharge_step} t_fall={2*precharge_step}
Rpre_tick pre_tick 0 1meg
Aany_window [window pre_window] any_window gate_or
Abound [any_window] [bound] bound_level
.model bound_level dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
Rbound bound 0 1meg

* filter the shunt current through a first-order 50 ps low-pass, 1 V a mA
Glp 0 ilp vdd_src vdd 0.1
Rlp ilp 0 1k
Clp ilp 0 50f

.options klu trtol=1
.tran 50p 600n uic
.control
set nodes = ( v(vdd_src) v(vdd) v(ilp) i(vchk) v(bound) v(vlogic_src) v(valarm) v(alarm) v(flag_n) v(req) v(ack) )
save $nodes v(done)
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata charge.dat $nodes
.endc
.end
