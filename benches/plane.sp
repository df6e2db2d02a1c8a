* amiplan AND plane bench
.include benches/supplies.spice
.include cells/amiplan_handshake.spice
.include cells/amiplan_celement.spice
.include cells/amiplan_or_column.spice

* feed both supplies through their shunts
Rshunt vdd_src vdd 10
Rshunt_logic vlogic_src vlogic 10

* play the eight vectors
* Each vector sets its rails 1 ns before req rises, well past the 200 ps that the
* interface asks, because the latches on vlogic are slow at ss_cold.
Astimulus [dreq da_t da_f db_t db_f dc_t dc_f] stimulus
.model stimulus d_source input_file="$ROOT/benches/stim/plane.source"
Alevel [dreq da_t da_f db_t db_f dc_t dc_f] [vdreq vda_t vda_f vdb_t vdb_f vdc_t vdc_f] level
.model level dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p
Vdrst_n vdrst_n 0 pwl(0 0 2n 0 2.1n {vlogic})

* drive the rails, req and rst_n from input latches
* Each latch is transparent and drives its pin through 100 ohm.
Vg_in g_in 0 {vlogic}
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

* plane under test
Xdut a_t a_f b_t b_f c_t c_f eval eval_b release
+ term0 term1 term2 term3 term4 term5 term6 term7 hit_term miss_a miss_b miss_c vdd 0 amiplan_and_plane

* sequence the plane with the array's own handshake
* It also carries the replica column and C3 on hit_term, and C2 on eval.
Xhs req ack rst_n eval eval_b release miss_a miss_b miss_c hit_term vdd 0 vlogic amiplan_handshake
Cwak ack 0 3f

* load eval with the six OR columns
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

* estimate the wires outside the plane
* These are the array's estimates at 0.1 fF/um. The control lines lose the
* 3.6 fF of the 12 rows, which the plane's own extraction carries, and the
* rails, which only cross the rows, get none.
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

* probe the line and foot of row m3
* The foot is named as in the extracted plane, which is flat.
Iprobe_line 0 xdut.line3 dc 0 ac 0
Iprobe_foot 0 xdut.xl3_foot dc 0 ac 0

.options klu trtol=1
.tran 20p 55n
.control
set nodes = ( v(vdd_src) v(vlogic_src) v(a_t) v(a_f) v(b_t) v(b_f) v(c_t) v(c_f) v(eval) v(eval_b) v(release) v(term0) v(term1) v(term2) v(term3) v(term4) v(term5) v(term6) v(term7) v(hit_term) v(xdut.line0) v(xdut.line1) v(xdut.line2) v(xdut.line3) v(xdut.line4) v(xdut.line5) v(xdut.line6) v(xdut.line7) v(xdut.hit) )
save $nodes v(xdut.xl3_foot)
run
set wr_singlescale
set wr_vecnames
wrdata plane.dat $nodes

* measure the line and foot capacitance in precharge
* The operating point takes the supplies' dc values, with eval low and the
* rails at the spacer. Both nodes are driven with 1 A at 100 MHz.
alter @iprobe_line[acmag]=1
ac lin 1 100meg 100meg
let line_cap = imag(1/v(xdut.line3))/(2*pi*100e6)
alter @iprobe_line[acmag]=0
alter @iprobe_foot[acmag]=1
ac lin 1 100meg 100meg
let foot_cap = imag(1/v(xdut.xl3_foot))/(2*pi*100e6)
let line_cap_ff = ac1.line_cap*1e15
let foot_cap_ff = foot_cap*1e15
let line_foot_ratio = ac1.line_cap/foot_cap
echo "line_cap_ff = $&line_cap_ff"
echo "foot_cap_ff = $&foot_cap_ff"
echo "line_foot_ratio = $&line_foot_ratio"
.endc
.end
