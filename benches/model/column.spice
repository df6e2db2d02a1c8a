* amiplan model, column block deck

* feed each column from the shunt through its own sense source
* The latches that play the terms and eval have a supply of their own, so
* the shunt carries the columns alone.
Rshunt vdd_src vdd 10
Rshunt_logic vlogic_src vlogic 10
Vdrive drive_src 0 dc {vdd} pwl(0 0 1n 0 1.5n {vdd})
Vcol0_supply vdd vdd_col0 0
Vcol1_supply vdd vdd_col1 0
Vcol2_supply vdd vdd_col2 0
Vcol3_supply vdd vdd_col3 0
Vcol4_supply vdd vdd_col4 0
Vcol5_supply vdd vdd_col5 0
Vcol6_supply vdd vdd_col6 0
Vcol7_supply vdd vdd_col7 0
Vcol8_supply vdd vdd_col8 0

* fire column k through position k, and hold column 8
Xcol0 term0 0 0 0 0 0 0 0 eval out0_c vdd_col0 0 amiplan_or_column
Xcol1 0 term1 0 0 0 0 0 0 eval out1_c vdd_col1 0 amiplan_or_column
Xcol2 0 0 term2 0 0 0 0 0 eval out2_c vdd_col2 0 amiplan_or_column
Xcol3 0 0 0 term3 0 0 0 0 eval out3_c vdd_col3 0 amiplan_or_column
Xcol4 0 0 0 0 term4 0 0 0 eval out4_c vdd_col4 0 amiplan_or_column
Xcol5 0 0 0 0 0 term5 0 0 eval out5_c vdd_col5 0 amiplan_or_column
Xcol6 0 0 0 0 0 0 term6 0 eval out6_c vdd_col6 0 amiplan_or_column
Xcol7 0 0 0 0 0 0 0 term7 eval out7_c vdd_col7 0 amiplan_or_column
Xcol8 0 0 0 0 0 0 0 0 eval out8_c vdd_col8 0 amiplan_or_column

* load each output rail as the array does, through its own sense source
* A transparent dlxtn_1, the alarm's three input cells and 3 fF of wire.
Vout0 out0_c out0 0
Xol0 out0 0 0 0 vlogic vlogic ql0 sky130_fd_sc_hd__dlxtn_1
Xof0 0 out0 vlogic 0 0 vlogic vlogic qf0 sky130_fd_sc_hd__dfrtp_1
Xoi0 out0 0 0 vlogic vlogic qi0 sky130_fd_sc_hd__clkinv_1
Xon0 out0 0 0 0 vlogic vlogic qn0 sky130_fd_sc_hd__nand2_1
Cwo0 out0 0 3f
Vout1 out1_c out1 0
Xol1 out1 0 0 0 vlogic vlogic ql1 sky130_fd_sc_hd__dlxtn_1
Xof1 0 out1 vlogic 0 0 vlogic vlogic qf1 sky130_fd_sc_hd__dfrtp_1
Xoi1 out1 0 0 vlogic vlogic qi1 sky130_fd_sc_hd__clkinv_1
Xon1 out1 0 0 0 vlogic vlogic qn1 sky130_fd_sc_hd__nand2_1
Cwo1 out1 0 3f
Vout2 out2_c out2 0
Xol2 out2 0 0 0 vlogic vlogic ql2 sky130_fd_sc_hd__dlxtn_1
Xof2 0 out2 vlogic 0 0 vlogic vlogic qf2 sky130_fd_sc_hd__dfrtp_1
Xoi2 out2 0 0 vlogic vlogic qi2 sky130_fd_sc_hd__clkinv_1
Xon2 out2 0 0 0 vlogic vlogic qn2 sky130_fd_sc_hd__nand2_1
Cwo2 out2 0 3f
Vout3 out3_c out3 0
Xol3 out3 0 0 0 vlogic vlogic ql3 sky130_fd_sc_hd__dlxtn_1
Xof3 0 out3 vlogic 0 0 vlogic vlogic qf3 sky130_fd_sc_hd__dfrtp_1
Xoi3 out3 0 0 vlogic vlogic qi3 sky130_fd_sc_hd__clkinv_1
Xon3 out3 0 0 0 vlogic vlogic qn3 sky130_fd_sc_hd__nand2_1
Cwo3 out3 0 3f
Vout4 out4_c out4 0
Xol4 out4 0 0 0 vlogic vlogic ql4 sky130_fd_sc_hd__dlxtn_1
Xof4 0 out4 vlogic 0 0 vlogic vlogic qf4 sky130_fd_sc_hd__dfrtp_1
Xoi4 out4 0 0 vlogic vlogic qi4 sky130_fd_sc_hd__clkinv_1
Xon4 out4 0 0 0 vlogic vlogic qn4 sky130_fd_sc_hd__nand2_1
Cwo4 out4 0 3f
Vout5 out5_c out5 0
Xol5 out5 0 0 0 vlogic vlogic ql5 sky130_fd_sc_hd__dlxtn_1
Xof5 0 out5 vlogic 0 0 vlogic vlogic qf5 sky130_fd_sc_hd__dfrtp_1
Xoi5 out5 0 0 vlogic vlogic qi5 sky130_fd_sc_hd__clkinv_1
Xon5 out5 0 0 0 vlogic vlogic qn5 sky130_fd_sc_hd__nand2_1
Cwo5 out5 0 3f
Vout6 out6_c out6 0
Xol6 out6 0 0 0 vlogic vlogic ql6 sky130_fd_sc_hd__dlxtn_1
Xof6 0 out6 vlogic 0 0 vlogic vlogic qf6 sky130_fd_sc_hd__dfrtp_1
Xoi6 out6 0 0 vlogic vlogic qi6 sky130_fd_sc_hd__clkinv_1
Xon6 out6 0 0 0 vlogic vlogic qn6 sky130_fd_sc_hd__nand2_1
Cwo6 out6 0 3f
Vout7 out7_c out7 0
Xol7 out7 0 0 0 vlogic vlogic ql7 sky130_fd_sc_hd__dlxtn_1
Xof7 0 out7 vlogic 0 0 vlogic vlogic qf7 sky130_fd_sc_hd__dfrtp_1
Xoi7 out7 0 0 vlogic vlogic qi7 sky130_fd_sc_hd__clkinv_1
Xon7 out7 0 0 0 vlogic vlogic qn7 sky130_fd_sc_hd__nand2_1
Cwo7 out7 0 3f
Vout8 out8_c out8 0
Xol8 out8 0 0 0 vlogic vlogic ql8 sky130_fd_sc_hd__dlxtn_1
Xof8 0 out8 vlogic 0 0 vlogic vlogic qf8 sky130_fd_sc_hd__dfrtp_1
Xoi8 out8 0 0 vlogic vlogic qi8 sky130_fd_sc_hd__clkinv_1
Xon8 out8 0 0 0 vlogic vlogic qn8 sky130_fd_sc_hd__nand2_1
Cwo8 out8 0 3f

* play eval and the terms from latches through 100 ohm
Xlev vdeval g_in 0 0 drive_src drive_src qeval sky130_fd_sc_hd__dlxtp_1
Rsev qeval eval 100
Xlt0 vdterm0 g_in 0 0 drive_src drive_src qterm0 sky130_fd_sc_hd__dlxtp_1
Rst0 qterm0 term0 100
Xlt1 vdterm1 g_in 0 0 drive_src drive_src qterm1 sky130_fd_sc_hd__dlxtp_1
Rst1 qterm1 term1 100
Xlt2 vdterm2 g_in 0 0 drive_src drive_src qterm2 sky130_fd_sc_hd__dlxtp_1
Rst2 qterm2 term2 100
Xlt3 vdterm3 g_in 0 0 drive_src drive_src qterm3 sky130_fd_sc_hd__dlxtp_1
Rst3 qterm3 term3 100
Xlt4 vdterm4 g_in 0 0 drive_src drive_src qterm4 sky130_fd_sc_hd__dlxtp_1
Rst4 qterm4 term4 100
Xlt5 vdterm5 g_in 0 0 drive_src drive_src qterm5 sky130_fd_sc_hd__dlxtp_1
Rst5 qterm5 term5 100
Xlt6 vdterm6 g_in 0 0 drive_src drive_src qterm6 sky130_fd_sc_hd__dlxtp_1
Rst6 qterm6 term6 100
Xlt7 vdterm7 g_in 0 0 drive_src drive_src qterm7 sky130_fd_sc_hd__dlxtp_1
Rst7 qterm7 term7 100
Vg_in g_in 0 dc {vdd} pwl(0 0 1n 0 1.5n {vdd})

* load each term with the gates of the two other columns and its wire
XLT0A 0 term0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT0B 0 term0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt0 term0 0 1.8f
XLT1A 0 term1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT1B 0 term1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt1 term1 0 1.8f
XLT2A 0 term2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT2B 0 term2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt2 term2 0 1.8f
XLT3A 0 term3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT3B 0 term3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt3 term3 0 1.8f
XLT4A 0 term4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT4B 0 term4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt4 term4 0 1.8f
XLT5A 0 term5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT5B 0 term5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt5 term5 0 1.8f
XLT6A 0 term6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT6B 0 term6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt6 term6 0 1.8f
XLT7A 0 term7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
XLT7B 0 term7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
Cwt7 term7 0 1.8f

* replay the plane deck's edges
* The script writes column.source from the plane deck's timing, so every
* term falls as late after eval as it does behind the real buffer.
Astimulus [dfinish deval dterm0 dterm1 dterm2 dterm3 dterm4 dterm5 dterm6 dterm7] stimulus
.model stimulus d_source input_file="column.source"
Alevel [deval dterm0 dterm1 dterm2 dterm3 dterm4 dterm5 dterm6 dterm7]
+ [vdeval vdterm0 vdterm1 vdterm2 vdterm3 vdterm4 vdterm5 vdterm6 vdterm7] level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Afinish [dfinish] [stop] finish_level
.model finish_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.options klu trtol=1
.tran 50p 40n uic
.control
set num_threads=1
set nodes = ( v(vdd_src) v(eval) v(term0) v(term1) v(term2) v(term3) v(term4) v(term5) v(term6) v(term7) v(xcol0.col) v(xcol1.col) v(xcol2.col) v(xcol3.col) v(xcol4.col) v(xcol5.col) v(xcol6.col) v(xcol7.col) v(xcol8.col) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) i(vcol0_supply) i(vcol1_supply) i(vcol2_supply) i(vcol3_supply) i(vcol4_supply) i(vcol5_supply) i(vcol6_supply) i(vcol7_supply) i(vcol8_supply) i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7) i(vout8) )
save $nodes v(stop)
stop when v(stop) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata column.dat $nodes
.endc
