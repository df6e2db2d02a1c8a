* amiplan AND plane

.subckt amiplan_and_plane a_t a_f b_t b_f c_t c_f eval eval_b release
+ term0 term1 term2 term3 term4 term5 term6 term7 hit_term miss_a miss_b miss_c vdd vss

* place the rows top to bottom
* Every row that stays high (a minterm or hit) sits between two rows that fall.
* A minterm row pulls down on the false rail of each 1 and the true rail of each 0.
Xla miss_a a_t a_f vss eval eval_b vdd vss amiplan_and_line
Xba miss_a release mterm_a vdd vss amiplan_buffer
Xl0 line0 a_t b_t c_t eval eval_b vdd vss amiplan_and_line
Xb0 line0 release term0 vdd vss amiplan_buffer
Xl1 line1 a_t b_t c_f eval eval_b vdd vss amiplan_and_line
Xb1 line1 release term1 vdd vss amiplan_buffer
Xl2 line2 a_t b_f c_t eval eval_b vdd vss amiplan_and_line
Xb2 line2 release term2 vdd vss amiplan_buffer
Xl3 line3 a_t b_f c_f eval eval_b vdd vss amiplan_and_line
Xb3 line3 release term3 vdd vss amiplan_buffer
Xl4 line4 a_f b_t c_t eval eval_b vdd vss amiplan_and_line
Xb4 line4 release term4 vdd vss amiplan_buffer
Xl5 line5 a_f b_t c_f eval eval_b vdd vss amiplan_and_line
Xb5 line5 release term5 vdd vss amiplan_buffer
Xl6 line6 a_f b_f c_t eval eval_b vdd vss amiplan_and_line
Xb6 line6 release term6 vdd vss amiplan_buffer
Xl7 line7 a_f b_f c_f eval eval_b vdd vss amiplan_and_line
Xb7 line7 release term7 vdd vss amiplan_buffer
Xlb miss_b b_t b_f vss eval eval_b vdd vss amiplan_and_line
Xbb miss_b release mterm_b vdd vss amiplan_buffer
Xlh hit vss vss vss eval eval_b vdd vss amiplan_and_line
Xbh hit release hit_term vdd vss amiplan_buffer
Xlc miss_c c_t c_f vss eval eval_b vdd vss amiplan_and_line
Xbc miss_c release mterm_c vdd vss amiplan_buffer

* keep the hit line through evaluate
* An upset that empties the hit line would hold hit_term low and stall ack,
* so this keeper runs from eval_b instead of waiting for release.
XMKHIT hit eval_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same device as the row keeper

* load hit_term like a term
* A real term drives three column gates, so two dummies join the replica's one.
XMDH1 vss hit_term vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to an OR pulldown
XMDH2 vss hit_term vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to an OR pulldown

.ends amiplan_and_plane
