* amiplan bench driver

* sense ack and the start signal
Vgo go 0 pwl(0 0 4n 0 4.01n 1)
Ago [go] [go_digital] start_sense
.model start_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Aack [ack] [ack_digital] ack_sense
.model ack_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Anack ack_digital ack_low gate_not
.model gate_not d_inverter rise_delay=1p fall_delay=1p

* step through the vectors on every ack fall after the start
* The start itself steps from the idle state 0 to the first vector, and an ack
* glitch while vdd ramps is ignored.
Atie tie tie_low
.model tie_low d_pulldown load=1f
Astep [ack_low go_digital] step gate_and
Asequence [tie] step tie [running bit_a bit_b bit_c] sequencer

* open the rails 10 ps after ack falls and raise req 200 ps later
* This is the earliest timing that the interface allows. The rails close 100 ps
* after req falls, so they stay valid through req fall.
Aopen ack_low rails_open open_delay
.model open_delay d_buffer rise_delay=10p fall_delay=100p
Areq_time ack_low req_timed req_delay
Areq [req_timed go_digital running_late] drive_req gate_and

* hold the first req back behind its rails
* ack is already low when the first vector opens, so req_timed is high and
* req would rise in the same step as the first code.
Arun_late running running_late run_delay
.model run_delay d_buffer rise_delay=210p fall_delay=1p
Aclose drive_req req_tail close_delay
.model close_delay d_buffer rise_delay=1p fall_delay=100p
Aenable_any [rails_open req_tail] enable_raw gate_or
Aenable [enable_raw go_digital running] enable gate_and
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_or d_or rise_delay=1p fall_delay=1p

* form the dual-rail code
Ana bit_a not_a gate_not
Anb bit_b not_b gate_not
Anc bit_c not_c gate_not
Aat [bit_a enable] drive_a_t gate_and
Aaf [not_a enable] drive_a_f gate_and
Abt [bit_b enable] drive_b_t gate_and
Abf [not_b enable] drive_b_f gate_and
Act [bit_c enable] drive_c_t gate_and
Acf [not_c enable] drive_c_f gate_and

* feed the input latches on vlogic
Alevel [drive_req drive_a_t drive_a_f drive_b_t drive_b_f drive_c_t drive_c_f]
+ [vdreq vda_t vda_f vdb_t vdb_f vdc_t vdc_f] driver_level
.model driver_level dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p
Vg_in g_in 0 {vlogic}
Vdrst_n vdrst_n 0 pwl(0 0 3n 0 3.1n {vlogic})

* flag the end of the vector list
* The decks stop at done, 1 ns after the last ack fall. The start is delayed
* first, so the idle state before the first step does not read as the end.
Ago_late go_digital go_late done_delay
Astopped running stopped gate_not
Adone_raw [stopped go_late] done_raw gate_and
Adone_late done_raw done_late done_delay
.model done_delay d_buffer rise_delay=1n fall_delay=1n
Adone [done_late] [done] done_level
.model done_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
