* amiplan array

.subckt amiplan a_t a_f b_t b_f c_t c_f req ack s_t s_f d_t d_f p_t p_f rst_n flag_n vdd vss vlogic

* sequence the array
Xhs req ack rst_n eval eval_b release miss_a miss_b miss_c hit_term vdd vss vlogic amiplan_handshake

* decode the minterms
Xand a_t a_f b_t b_f c_t c_f eval eval_b release
+ term0 term1 term2 term3 term4 term5 term6 term7 hit_term miss_a miss_b miss_c vdd vss amiplan_and_plane

* personalize the OR plane
*               t0    t1    t2    t3    t4    t5    t6    t7
Xst            vss term1 term2   vss term4   vss   vss term7 eval s_t vdd vss amiplan_or_column
Xsf          term0   vss   vss term3   vss term5 term6   vss eval s_f vdd vss amiplan_or_column
Xdt            vss   vss   vss term3   vss term5 term6 term7 eval d_t vdd vss amiplan_or_column
Xdf          term0 term1 term2   vss term4   vss   vss   vss eval d_f vdd vss amiplan_or_column
Xpt            vss term1 term2 term3 term4 term5 term6   vss eval p_t vdd vss amiplan_or_column
Xpf          term0   vss   vss   vss   vss   vss   vss term7 eval p_f vdd vss amiplan_or_column

* watch the rails during each request
Xchk s_t s_f d_t d_f p_t p_f req ack flag_n vdd vss amiplan_checker

* estimate the wire loads at 0.1 fF/um
* The drawn AND plane carries its own wiring, so the rails have none here and
* eval, eval_b and release lose the 3.6 fF that the estimate gave its 12 rows. Terms cross six
* columns and three shields.
* Outputs run 30 um past the checker to the latches between vss shields, so all
* their coupling is to vss. flag_n runs 20 um from the checker to the alarm block.
Cwt0 term0 vss 1.8f
Cwt1 term1 vss 1.8f
Cwt2 term2 vss 1.8f
Cwt3 term3 vss 1.8f
Cwt4 term4 vss 1.8f
Cwt5 term5 vss 1.8f
Cwt6 term6 vss 1.8f
Cwt7 term7 vss 1.8f
Cwth hit_term vss 1.8f
Cwma miss_a vss 2f
Cwmb miss_b vss 2f
Cwmc miss_c vss 2f
Cwev eval vss 4.4f
Cweb eval_b vss 2f
Cwrl release vss 2f
Cwst s_t vss 3f
Cwsf s_f vss 3f
Cwdt d_t vss 3f
Cwdf d_f vss 3f
Cwpt p_t vss 3f
Cwpf p_f vss 3f
Cwrq req vss 3f
Cwak ack vss 3f
Cwrs rst_n vss 3f
Cwfl flag_n vss 2f

.ends amiplan
