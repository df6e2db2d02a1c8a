* amiplan AND plane bench
.include benches/supplies.spice

* feed both supplies through their shunts
Rshunt vdd_src vdd 10
Rshunt_logic vlogic_src vlogic 10

* play the eight vectors
* Each vector sets its rails 1 ns before x rises, well past the 200 ps that the
* interface asks, because the latches on vlogic are slow at ss_cold.
Astimulus [dx da_t da_f db_t db_f dc_t dc_f] stimulus
.model stimulus d_source input_file="$ROOT/benches/stim/plane.source"
Arails [da_t da_f db_t db_f dc_t dc_f] [vda_t vda_f vdb_t vdb_f vdc_t vdc_f] rail_level
.model rail_level dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p
Aphase [dx] [vdx] phase_level
.model phase_level dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* drive the rails from input latches
* Each latch is transparent and drives its rail through 100 ohm.
Vg_in g_in 0 {vlogic}
Xlat vda_t g_in 0 0 vlogic vlogic qa_t sky130_fd_sc_hd__dlxtp_1
Xlaf vda_f g_in 0 0 vlogic vlogic qa_f sky130_fd_sc_hd__dlxtp_1
Xlbt vdb_t g_in 0 0 vlogic vlogic qb_t sky130_fd_sc_hd__dlxtp_1
Xlbf vdb_f g_in 0 0 vlogic vlogic qb_f sky130_fd_sc_hd__dlxtp_1
Xlct vdc_t g_in 0 0 vlogic vlogic qc_t sky130_fd_sc_hd__dlxtp_1
Xlcf vdc_f g_in 0 0 vlogic vlogic qc_f sky130_fd_sc_hd__dlxtp_1
Rsat qa_t a_t 100
Rsaf qa_f a_f 100
Rsbt qb_t b_t 100
Rsbf qb_f b_f 100
Rsct qc_t c_t 100
Rscf qc_f c_f 100

* drive x, the C1 output, from kit inverters
Xbx1 vdx 0 0 vdd vdd xn sky130_fd_sc_hd__inv_1
Xbx2 xn 0 0 vdd vdd x sky130_fd_sc_hd__inv_1

* plane under test
Xdut a_t a_f b_t b_f c_t c_f eval eval_b release
+ term0 term1 term2 term3 term4 term5 term6 term7 hit_term miss_a miss_b miss_c vdd 0 amiplan_and_plane

* order eval_b and eval as the handshake does
* The three NOR2 gates below and the release path copy the handshake's devices,
* so eval_b falls before eval rises and release falls before eval does.
XMEB1 ebi1 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ as the handshake's eval_b driver
XMEB2 eval_b eval ebi1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ as the handshake's eval_b driver
XMEB3 eval_b x 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ as the handshake's eval_b driver
XMEB4 eval_b eval 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's eval_b driver

XMY1 yi1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the handshake's y NOR
XMY2 y release yi1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the handshake's y NOR
XMY3 y x 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's y NOR
XMY4 y release 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's y NOR

XMEV1 evi1 eval_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the handshake's eval driver
XMEV2 eval y evi1 vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the handshake's eval driver
XMEV3 eval eval_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's eval driver
XMEV4 eval y 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the handshake's eval driver

* release once all three miss lines are low
* Release tracks the plane's own miss lines, so a minterm line slower than
* them shows as a stray term.
XMD1 det1 miss_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the handshake's miss detector
XMD2 det2 miss_b det1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the handshake's miss detector
XMD3 det miss_c det2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the handshake's miss detector
XMD4 det miss_a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's miss detector
XMD5 det miss_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's miss detector
XMD6 det miss_c 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's miss detector

XMRC1 rc1 det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's release margin chain
XMRC2 rc1 det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's release margin chain
XMRC3 rc2 rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the handshake's release margin chain
XMRC4 rc2 rc1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's release margin chain

XMRL1 rln x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ as the handshake's release NAND
XMRL2 rln rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ as the handshake's release NAND
XMRL3 rln x rlm 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the handshake's release NAND
XMRL4 rlm rc2 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the handshake's release NAND
XMRL5 release rln vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the handshake's release driver
XMRL6 release rln 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the handshake's release driver

* load the miss lines with the handshake's back-high NAND3
XMH1 mlow miss_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's NAND3
XMH2 mlow miss_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's NAND3
XMH3 mlow miss_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's NAND3
XMH4 mlow miss_a mh1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's NAND3
XMH5 mh1 miss_b mh2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's NAND3
XMH6 mh2 miss_c 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the handshake's NAND3

* load eval with the OR plane and C2
XLEV0 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV1 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV2 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV3 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV4 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV5 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ column precharge gate
XLEV6 vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ replica column precharge gate
XLEVP vdd eval vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ C2 input pull-up
XLEVN 0 eval 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ C2 input pull-down

* load hit_term with the replica column and C3
XLHR 0 hit_term 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ replica column pulldown
XLHP vdd hit_term vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ C3 input pull-up
XLHN 0 hit_term 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ C3 input pull-down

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
.tran 20p 43n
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
