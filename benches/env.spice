* amiplan bench environment

* measure both supplies through their shunts
Rshunt vdd_src vdd 10
Rshunt_logic vlogic_src vlogic 10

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

* array under test
Xdut a_t a_f b_t b_f c_t c_f req ack s_t s_f d_t d_f p_t p_f rst_n vdd 0 vlogic amiplan

* load each output rail with the next stage
* A dlxtn_1 closes on ack rise. Two dfxtp_1, clocked at ack rise and req fall, stand for the alarm capture flops.
Xost s_t ack 0 0 vlogic vlogic qs_t sky130_fd_sc_hd__dlxtn_1
Xosf s_f ack 0 0 vlogic vlogic qs_f sky130_fd_sc_hd__dlxtn_1
Xodt d_t ack 0 0 vlogic vlogic qd_t sky130_fd_sc_hd__dlxtn_1
Xodf d_f ack 0 0 vlogic vlogic qd_f sky130_fd_sc_hd__dlxtn_1
Xopt p_t ack 0 0 vlogic vlogic qp_t sky130_fd_sc_hd__dlxtn_1
Xopf p_f ack 0 0 vlogic vlogic qp_f sky130_fd_sc_hd__dlxtn_1
Xfst1 ack s_t 0 0 vlogic vlogic fs_t1 sky130_fd_sc_hd__dfxtp_1
Xfst2 reqn s_t 0 0 vlogic vlogic fs_t2 sky130_fd_sc_hd__dfxtp_1
Xfsf1 ack s_f 0 0 vlogic vlogic fs_f1 sky130_fd_sc_hd__dfxtp_1
Xfsf2 reqn s_f 0 0 vlogic vlogic fs_f2 sky130_fd_sc_hd__dfxtp_1
Xfdt1 ack d_t 0 0 vlogic vlogic fd_t1 sky130_fd_sc_hd__dfxtp_1
Xfdt2 reqn d_t 0 0 vlogic vlogic fd_t2 sky130_fd_sc_hd__dfxtp_1
Xfdf1 ack d_f 0 0 vlogic vlogic fd_f1 sky130_fd_sc_hd__dfxtp_1
Xfdf2 reqn d_f 0 0 vlogic vlogic fd_f2 sky130_fd_sc_hd__dfxtp_1
Xfpt1 ack p_t 0 0 vlogic vlogic fp_t1 sky130_fd_sc_hd__dfxtp_1
Xfpt2 reqn p_t 0 0 vlogic vlogic fp_t2 sky130_fd_sc_hd__dfxtp_1
Xfpf1 ack p_f 0 0 vlogic vlogic fp_f1 sky130_fd_sc_hd__dfxtp_1
Xfpf2 reqn p_f 0 0 vlogic vlogic fp_f2 sky130_fd_sc_hd__dfxtp_1
Xreqn req 0 0 vlogic vlogic reqn sky130_fd_sc_hd__inv_1
