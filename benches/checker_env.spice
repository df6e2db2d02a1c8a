* amiplan checker bench environment

* measure both supplies through their shunts
Rshunt vdd_src vdd 10
Rshunt_logic vlogic_src vlogic 10

* drive req and rst_n from input latches
Vg_in g_in 0 {vlogic}
Xlrq vdreq g_in 0 0 vlogic vlogic qreq sky130_fd_sc_hd__dlxtp_1
Xlrs vdrst_n g_in 0 0 vlogic vlogic qrst_n sky130_fd_sc_hd__dlxtp_1
Rsrq qreq req 100
Rsrs qrst_n rst_n 100
Cwrq req 0 3f
Cwrs rst_n 0 3f

* drive ack from the vdd domain
XMAKP ack ack_in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the handshake's ack driver
XMAKN ack ack_in 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the handshake's ack driver
Cwak ack 0 3f

* drive each rail from its own OR column
* Each column has its own term and eval, so a glitch can discharge one column
* or push it back up through its precharge device.
Xcst term_s_t 0 0 0 0 0 0 0 eval_s_t s_t vdd 0 amiplan_or_column
Xcsf term_s_f 0 0 0 0 0 0 0 eval_s_f s_f vdd 0 amiplan_or_column
Xcdt term_d_t 0 0 0 0 0 0 0 eval_d_t d_t vdd 0 amiplan_or_column
Xcdf term_d_f 0 0 0 0 0 0 0 eval_d_f d_f vdd 0 amiplan_or_column
Xcpt term_p_t 0 0 0 0 0 0 0 eval_p_t p_t vdd 0 amiplan_or_column
Xcpf term_p_f 0 0 0 0 0 0 0 eval_p_f p_f vdd 0 amiplan_or_column

* pull each rail down or up on a glitch
* Every rail carries the same two devices, so the rails stay equally loaded.
XMDST s_t dip_s_t 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ beats the output inverter's PMOS at every corner
XMDSF s_f dip_s_f 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMDDT d_t dip_d_t 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMDDF d_f dip_d_f 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMDPT p_t dip_p_t 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMDPF p_f dip_p_f 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMLST s_t lift_b_s_t vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the output inverter's NMOS at every corner
XMLSF s_f lift_b_s_f vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDT d_t lift_b_d_t vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDF d_f lift_b_d_f vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPT p_t lift_b_p_t vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPF p_f lift_b_p_f vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load each rail with the next stage's latch and its wire
Xost s_t ack 0 0 vlogic vlogic qs_t sky130_fd_sc_hd__dlxtn_1
Xosf s_f ack 0 0 vlogic vlogic qs_f sky130_fd_sc_hd__dlxtn_1
Xodt d_t ack 0 0 vlogic vlogic qd_t sky130_fd_sc_hd__dlxtn_1
Xodf d_f ack 0 0 vlogic vlogic qd_f sky130_fd_sc_hd__dlxtn_1
Xopt p_t ack 0 0 vlogic vlogic qp_t sky130_fd_sc_hd__dlxtn_1
Xopf p_f ack 0 0 vlogic vlogic qp_f sky130_fd_sc_hd__dlxtn_1
Cwst s_t 0 3f
Cwsf s_f 0 3f
Cwdt d_t 0 3f
Cwdf d_f 0 3f
Cwpt p_t 0 3f
Cwpf p_f 0 3f

* checker under test, read by the alarm block
Xdut s_t s_f d_t d_f p_t p_f req ack flag_n vdd 0 amiplan_checker
Xalarm s_t s_f d_t d_f p_t p_f req ack rst_n flag_n alarm vlogic 0 amiplan_alarm
Cwfl flag_n 0 3f
