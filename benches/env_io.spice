* amiplan bench environment around the array
* benches/env.spice adds the array itself; the charge bench adds its probe copy.

* measure both supplies through their shunts
Rshunt vdd_src vdd 10
Rshunt_logic vlogic_src vlogic 10

* measure the alarm block on its own logic shunt
* The latches stay on the bench's vlogic, so valarm carries the alarm block alone.
Rshunt_alarm vlogic_src valarm 10

* drive the rails and req from input latches
* Each latch is transparent while g_in is high and drives its pin through 100 ohm.
Xlat vda_t g_in 0 0 vlogic vlogic qa_t sky130_fd_sc_hd__dlxtp_1
Xlaf vda_f g_in 0 0 vlogic vlogic qa_f sky130_fd_sc_hd__dlxtp_1
Xlbt vdb_t g_in 0 0 vlogic vlogic qb_t sky130_fd_sc_hd__dlxtp_1
Xlbf vdb_f g_in 0 0 vlogic vlogic qb_f sky130_fd_sc_hd__dlxtp_1
Xlct vdc_t g_in 0 0 vlogic vlogic qc_t sky130_fd_sc_hd__dlxtp_1
Xlcf vdc_f g_in 0 0 vlogic vlogic qc_f sky130_fd_sc_hd__dlxtp_1
Xlrq vdreq g_in 0 0 vlogic vlogic qreq sky130_fd_sc_hd__dlxtp_1
Rsat qa_t a_t 100
Rsaf qa_f a_f 100
Rsbt qb_t b_t 100
Rsbf qb_f b_f 100
Rsct qc_t c_t 100
Rscf qc_f c_f 100
Rsrq qreq req 100

* reset from the logic supply
Xlrs vdrst_n g_in 0 0 vlogic vlogic qrst_n sky130_fd_sc_hd__dlxtp_1
Rsrs qrst_n rst_n 100

* load each output rail with the next stage and the alarm block
* The checker inside the array drives flag_n to the alarm block.
* A dlxtn_1 closes on ack rise.
Xost s_t ack 0 0 vlogic vlogic qs_t sky130_fd_sc_hd__dlxtn_1
Xosf s_f ack 0 0 vlogic vlogic qs_f sky130_fd_sc_hd__dlxtn_1
Xodt d_t ack 0 0 vlogic vlogic qd_t sky130_fd_sc_hd__dlxtn_1
Xodf d_f ack 0 0 vlogic vlogic qd_f sky130_fd_sc_hd__dlxtn_1
Xopt p_t ack 0 0 vlogic vlogic qp_t sky130_fd_sc_hd__dlxtn_1
Xopf p_f ack 0 0 vlogic vlogic qp_f sky130_fd_sc_hd__dlxtn_1
Xalarm s_t s_f d_t d_f p_t p_f req ack rst_n flag_n alarm valarm 0 amiplan_alarm
