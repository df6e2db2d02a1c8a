* amiplan model, plane block deck

* feed each block from the shunt through its own sense source
Rshunt vdd_src vdd 10
Rshunt_logic vlogic_src vlogic 10
Vhs_supply vdd vdd_hs 0
Vplane_supply vdd vdd_plane 0

* sequence the plane with the array's own handshake
Xhs req ack_hs rst_n eval_hs eval_b_hs release_hs miss_a miss_b miss_c hit_term vdd_hs 0 vlogic amiplan_handshake
Veval eval_hs eval 0
Veval_b eval_b_hs eval_b 0
Vrelease release_hs release 0
Vack ack_hs ack 0

* plane under test, each term through its own sense source
Xdut a_t a_f b_t b_f c_t c_f eval eval_b release
+ term0_p term1_p term2_p term3_p term4_p term5_p term6_p term7_p hit_term_p miss_a miss_b miss_c
+ vdd_plane 0 amiplan_and_plane
Vterm0 term0_p term0 0
Vterm1 term1_p term1 0
Vterm2 term2_p term2 0
Vterm3 term3_p term3 0
Vterm4 term4_p term4 0
Vterm5 term5_p term5 0
Vterm6 term6_p term6 0
Vterm7 term7_p term7 0
Vhit_term hit_term_p hit_term 0

* drive the rails, req and rst_n from input latches
* Each latch is transparent while g_in is high and drives its pin through 100 ohm.
Xlat vda_t g_in 0 0 vlogic vlogic qa_t sky130_fd_sc_hd__dlxtp_1
Xlaf vda_f g_in 0 0 vlogic vlogic qa_f sky130_fd_sc_hd__dlxtp_1
Xlbt vdb_t g_in 0 0 vlogic vlogic qb_t sky130_fd_sc_hd__dlxtp_1
Xlbf vdb_f g_in 0 0 vlogic vlogic qb_f sky130_fd_sc_hd__dlxtp_1
Xlct vdc_t g_in 0 0 vlogic vlogic qc_t sky130_fd_sc_hd__dlxtp_1
Xlcf vdc_f g_in 0 0 vlogic vlogic qc_f sky130_fd_sc_hd__dlxtp_1
Xlrq vdreq g_in 0 0 vlogic vlogic qreq sky130_fd_sc_hd__dlxtp_1
Xlrs vdrst_n g_in 0 0 vlogic vlogic qrst_n sky130_fd_sc_hd__dlxtp_1
Rsat qa_t a_t 100
Rsaf qa_f a_f 100
Rsbt qb_t b_t 100
Rsbf qb_f b_f 100
Rsct qc_t c_t 100
Rscf qc_f c_f 100
Rsrq qreq req 100
Rsrs qrst_n rst_n 100

* load ack with the output latches and the alarm block
* The alarm sees req, ack and rst_n as in the array. Its rails stay low,
* because this deck has no OR plane.
Xost vss_rail ack 0 0 vlogic vlogic qs_t sky130_fd_sc_hd__dlxtn_1
Xosf vss_rail ack 0 0 vlogic vlogic qs_f sky130_fd_sc_hd__dlxtn_1
Xodt vss_rail ack 0 0 vlogic vlogic qd_t sky130_fd_sc_hd__dlxtn_1
Xodf vss_rail ack 0 0 vlogic vlogic qd_f sky130_fd_sc_hd__dlxtn_1
Xopt vss_rail ack 0 0 vlogic vlogic qp_t sky130_fd_sc_hd__dlxtn_1
Xopf vss_rail ack 0 0 vlogic vlogic qp_f sky130_fd_sc_hd__dlxtn_1
Xalarm vss_rail vss_rail vss_rail vss_rail vss_rail vss_rail req ack rst_n flag_high alarm vlogic 0 amiplan_alarm
Rflag flag_high vlogic 1
Rrail vss_rail 0 1

* load eval with the six OR columns' precharge gates
XLEV0 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV1 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV2 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV3 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV4 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV5 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate

* load each term with three column pulldowns
XLT0A 0 term0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT0B 0 term0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT0C 0 term0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT1A 0 term1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT1B 0 term1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT1C 0 term1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT2A 0 term2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT2B 0 term2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT2C 0 term2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT3A 0 term3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT3B 0 term3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT3C 0 term3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT4A 0 term4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT4B 0 term4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT4C 0 term4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT5A 0 term5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT5B 0 term5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT5C 0 term5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT6A 0 term6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT6B 0 term6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT6C 0 term6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT7A 0 term7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT7B 0 term7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT7C 0 term7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown

* estimate the wires outside the plane as the array does
Cwt0 term0 0 1.8f
Cwt1 term1 0 1.8f
Cwt2 term2 0 1.8f
Cwt3 term3 0 1.8f
Cwt4 term4 0 1.8f
Cwt5 term5 0 1.8f
Cwt6 term6 0 1.8f
Cwt7 term7 0 1.8f
Cwth hit_term 0 1.8f
Cwma miss_a 0 2f
Cwmb miss_b 0 2f
Cwmc miss_c 0 2f
Cwev eval 0 4.4f
Cweb eval_b 0 2f
Cwrl release 0 2f
Cwrq req 0 3f
Cwak ack 0 3f
Cwrs rst_n 0 3f

* sense ack and the start signal
Vgo go 0 pwl(0 0 4n 0 4.01n 1)
Ago [go] [go_digital] start_sense
.model start_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Aack [ack] [ack_digital] ack_sense
.model ack_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Anack ack_digital ack_low gate_not
.model gate_not d_inverter rise_delay=1p fall_delay=1p

* step through the codes on every ack fall, with the bench driver's timing
* The codes come straight from the state file, so a pair can be set to 11.
Atie tie tie_low
.model tie_low d_pulldown load=1f
Astep [ack_low go_digital] step gate_and
Asequence [tie] step tie [running finish code_a_t code_a_f code_b_t code_b_f code_c_t code_c_f] sequencer
.model sequencer d_state clk_delay=1p reset_delay=1p reset_state=0 state_file="plane.state"
Aopen ack_low rails_open open_delay
.model open_delay d_buffer rise_delay=10p fall_delay=100p
Areq_time ack_low req_timed req_delay
.model req_delay d_buffer rise_delay=210p fall_delay=300p

* hold the first req rise 210 ps behind the start
* The start opens the rails and would raise req with them, because ack has
* been low since reset. Later codes get their setup from the ack fall.
Ago_req go_digital go_req start_delay
.model start_delay d_buffer rise_delay=210p fall_delay=1p
Areq [req_timed go_req running] drive_req gate_and
Aclose drive_req req_tail close_delay
.model close_delay d_buffer rise_delay=1p fall_delay=100p
Aenable_any [rails_open req_tail] enable_raw gate_or
Aenable [enable_raw go_digital running] enable gate_and
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_or d_or rise_delay=1p fall_delay=1p
Aat [code_a_t enable] drive_a_t gate_and
Aaf [code_a_f enable] drive_a_f gate_and
Abt [code_b_t enable] drive_b_t gate_and
Abf [code_b_f enable] drive_b_f gate_and
Act [code_c_t enable] drive_c_t gate_and
Acf [code_c_f enable] drive_c_f gate_and
Alevel [drive_req drive_a_t drive_a_f drive_b_t drive_b_f drive_c_t drive_c_f]
+ [vdreq vda_t vda_f vdb_t vdb_f vdc_t vdc_f] driver_level
.model driver_level dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p
Vg_in g_in 0 {vlogic}
Vdrst_n vdrst_n 0 pwl(0 0 3n 0 3.1n {vlogic})

* stop 1 ns after the last req rise, which closes the last precharge window
Afinish [finish drive_req] finish_raw gate_and
Afinish_late finish_raw finish_late finish_delay
.model finish_delay d_buffer rise_delay=1n fall_delay=1p
Afinish_level [finish_late] [stop] finish_level
.model finish_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.options klu trtol=1
.tran 50p 40n uic
.control
set num_threads=1
set nodes = ( v(vdd_src) v(vlogic_src) v(req) v(ack) v(eval) v(eval_b) v(release) v(miss_a) v(miss_b) v(miss_c) v(term0) v(term1) v(term2) v(term3) v(term4) v(term5) v(term6) v(term7) v(hit_term) v(a_t) v(a_f) v(b_t) v(b_f) v(c_t) v(c_f) i(vhs_supply) i(vplane_supply) i(veval) i(veval_b) i(vrelease) i(vack) i(vterm0) i(vterm1) i(vterm2) i(vterm3) i(vterm4) i(vterm5) i(vterm6) i(vterm7) i(vhit_term) )
save $nodes v(stop)
stop when v(stop) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata plane.dat $nodes
.endc
