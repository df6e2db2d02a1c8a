* amiplan model, column block deck

* feed each column and checker from the shunt through its own sense source
* The latches that play eval, ack and the terms have a supply of their own,
* so the shunt carries the columns and checkers alone.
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
Vcol9_supply vdd vdd_col9 0
Vcol10_supply vdd vdd_col10 0
Vcol11_supply vdd vdd_col11 0
Vcol12_supply vdd vdd_col12 0
Vcol13_supply vdd vdd_col13 0
Vcol14_supply vdd vdd_col14 0
Vcol15_supply vdd vdd_col15 0
Vcol16_supply vdd vdd_col16 0
Vcol17_supply vdd vdd_col17 0
Vcol18_supply vdd vdd_col18 0
Vcol19_supply vdd vdd_col19 0
Vcol20_supply vdd vdd_col20 0
Vcol21_supply vdd vdd_col21 0
Vcol22_supply vdd vdd_col22 0
Vcol23_supply vdd vdd_col23 0
Vchk0_supply vdd vdd_chk0 0
Vchk1_supply vdd vdd_chk1 0
Vchk2_supply vdd vdd_chk2 0
Vchk3_supply vdd vdd_chk3 0

* fire column k through position k, and column 8 through position 0
* Column 8 gives the third checker its third clean pair. It takes the place
* of one of term0's load gates, so every term still drives three.
Xcol0 term0 0 0 0 0 0 0 0 eval out0_c vdd_col0 0 amiplan_or_column
Xcol1 0 term1 0 0 0 0 0 0 eval out1_c vdd_col1 0 amiplan_or_column
Xcol2 0 0 term2 0 0 0 0 0 eval out2_c vdd_col2 0 amiplan_or_column
Xcol3 0 0 0 term3 0 0 0 0 eval out3_c vdd_col3 0 amiplan_or_column
Xcol4 0 0 0 0 term4 0 0 0 eval out4_c vdd_col4 0 amiplan_or_column
Xcol5 0 0 0 0 0 term5 0 0 eval out5_c vdd_col5 0 amiplan_or_column
Xcol6 0 0 0 0 0 0 term6 0 eval out6_c vdd_col6 0 amiplan_or_column
Xcol7 0 0 0 0 0 0 0 term7 eval out7_c vdd_col7 0 amiplan_or_column
Xcol8 term0 0 0 0 0 0 0 0 eval out8_c vdd_col8 0 amiplan_or_column

* hold columns 9 to 23
* A fired column's precharge PMOS fights its pulldown from eval fall to term
* fall, so its precharge charge depends on the slope of eval. The held columns
* therefore take eval from a latch of their own.
Xcol9 0 0 0 0 0 0 0 0 eval_held out9_c vdd_col9 0 amiplan_or_column
Xcol10 0 0 0 0 0 0 0 0 eval_held out10_c vdd_col10 0 amiplan_or_column
Xcol11 0 0 0 0 0 0 0 0 eval_held out11_c vdd_col11 0 amiplan_or_column
Xcol12 0 0 0 0 0 0 0 0 eval_held out12_c vdd_col12 0 amiplan_or_column
Xcol13 0 0 0 0 0 0 0 0 eval_held out13_c vdd_col13 0 amiplan_or_column
Xcol14 0 0 0 0 0 0 0 0 eval_held out14_c vdd_col14 0 amiplan_or_column
Xcol15 0 0 0 0 0 0 0 0 eval_held out15_c vdd_col15 0 amiplan_or_column
Xcol16 0 0 0 0 0 0 0 0 eval_held out16_c vdd_col16 0 amiplan_or_column
Xcol17 0 0 0 0 0 0 0 0 eval_held out17_c vdd_col17 0 amiplan_or_column
Xcol18 0 0 0 0 0 0 0 0 eval_held out18_c vdd_col18 0 amiplan_or_column
Xcol19 0 0 0 0 0 0 0 0 eval_held out19_c vdd_col19 0 amiplan_or_column
Xcol20 0 0 0 0 0 0 0 0 eval_held out20_c vdd_col20 0 amiplan_or_column
Xcol21 0 0 0 0 0 0 0 0 eval_held out21_c vdd_col21 0 amiplan_or_column
Xcol22 0 0 0 0 0 0 0 0 eval_held out22_c vdd_col22 0 amiplan_or_column
Xcol23 0 0 0 0 0 0 0 0 eval_held out23_c vdd_col23 0 amiplan_or_column

* load each output rail as the array does, through its own sense source
* A transparent dlxtn_1, the alarm's capture flip-flop, 3 fF of wire and one
* rail of a checker.
Vout0 out0_c out0 0
Xol0 out0 0 0 0 vlogic vlogic ql0 sky130_fd_sc_hd__dlxtn_1
Xof0 0 out0 vlogic 0 0 vlogic vlogic qf0 sky130_fd_sc_hd__dfstp_1
Cwo0 out0 0 3f
Vout1 out1_c out1 0
Xol1 out1 0 0 0 vlogic vlogic ql1 sky130_fd_sc_hd__dlxtn_1
Xof1 0 out1 vlogic 0 0 vlogic vlogic qf1 sky130_fd_sc_hd__dfstp_1
Cwo1 out1 0 3f
Vout2 out2_c out2 0
Xol2 out2 0 0 0 vlogic vlogic ql2 sky130_fd_sc_hd__dlxtn_1
Xof2 0 out2 vlogic 0 0 vlogic vlogic qf2 sky130_fd_sc_hd__dfstp_1
Cwo2 out2 0 3f
Vout3 out3_c out3 0
Xol3 out3 0 0 0 vlogic vlogic ql3 sky130_fd_sc_hd__dlxtn_1
Xof3 0 out3 vlogic 0 0 vlogic vlogic qf3 sky130_fd_sc_hd__dfstp_1
Cwo3 out3 0 3f
Vout4 out4_c out4 0
Xol4 out4 0 0 0 vlogic vlogic ql4 sky130_fd_sc_hd__dlxtn_1
Xof4 0 out4 vlogic 0 0 vlogic vlogic qf4 sky130_fd_sc_hd__dfstp_1
Cwo4 out4 0 3f
Vout5 out5_c out5 0
Xol5 out5 0 0 0 vlogic vlogic ql5 sky130_fd_sc_hd__dlxtn_1
Xof5 0 out5 vlogic 0 0 vlogic vlogic qf5 sky130_fd_sc_hd__dfstp_1
Cwo5 out5 0 3f
Vout6 out6_c out6 0
Xol6 out6 0 0 0 vlogic vlogic ql6 sky130_fd_sc_hd__dlxtn_1
Xof6 0 out6 vlogic 0 0 vlogic vlogic qf6 sky130_fd_sc_hd__dfstp_1
Cwo6 out6 0 3f
Vout7 out7_c out7 0
Xol7 out7 0 0 0 vlogic vlogic ql7 sky130_fd_sc_hd__dlxtn_1
Xof7 0 out7 vlogic 0 0 vlogic vlogic qf7 sky130_fd_sc_hd__dfstp_1
Cwo7 out7 0 3f
Vout8 out8_c out8 0
Xol8 out8 0 0 0 vlogic vlogic ql8 sky130_fd_sc_hd__dlxtn_1
Xof8 0 out8 vlogic 0 0 vlogic vlogic qf8 sky130_fd_sc_hd__dfstp_1
Cwo8 out8 0 3f
Vout9 out9_c out9 0
Xol9 out9 0 0 0 vlogic vlogic ql9 sky130_fd_sc_hd__dlxtn_1
Xof9 0 out9 vlogic 0 0 vlogic vlogic qf9 sky130_fd_sc_hd__dfstp_1
Cwo9 out9 0 3f
Vout10 out10_c out10 0
Xol10 out10 0 0 0 vlogic vlogic ql10 sky130_fd_sc_hd__dlxtn_1
Xof10 0 out10 vlogic 0 0 vlogic vlogic qf10 sky130_fd_sc_hd__dfstp_1
Cwo10 out10 0 3f
Vout11 out11_c out11 0
Xol11 out11 0 0 0 vlogic vlogic ql11 sky130_fd_sc_hd__dlxtn_1
Xof11 0 out11 vlogic 0 0 vlogic vlogic qf11 sky130_fd_sc_hd__dfstp_1
Cwo11 out11 0 3f
Vout12 out12_c out12 0
Xol12 out12 0 0 0 vlogic vlogic ql12 sky130_fd_sc_hd__dlxtn_1
Xof12 0 out12 vlogic 0 0 vlogic vlogic qf12 sky130_fd_sc_hd__dfstp_1
Cwo12 out12 0 3f
Vout13 out13_c out13 0
Xol13 out13 0 0 0 vlogic vlogic ql13 sky130_fd_sc_hd__dlxtn_1
Xof13 0 out13 vlogic 0 0 vlogic vlogic qf13 sky130_fd_sc_hd__dfstp_1
Cwo13 out13 0 3f
Vout14 out14_c out14 0
Xol14 out14 0 0 0 vlogic vlogic ql14 sky130_fd_sc_hd__dlxtn_1
Xof14 0 out14 vlogic 0 0 vlogic vlogic qf14 sky130_fd_sc_hd__dfstp_1
Cwo14 out14 0 3f
Vout15 out15_c out15 0
Xol15 out15 0 0 0 vlogic vlogic ql15 sky130_fd_sc_hd__dlxtn_1
Xof15 0 out15 vlogic 0 0 vlogic vlogic qf15 sky130_fd_sc_hd__dfstp_1
Cwo15 out15 0 3f
Vout16 out16_c out16 0
Xol16 out16 0 0 0 vlogic vlogic ql16 sky130_fd_sc_hd__dlxtn_1
Xof16 0 out16 vlogic 0 0 vlogic vlogic qf16 sky130_fd_sc_hd__dfstp_1
Cwo16 out16 0 3f
Vout17 out17_c out17 0
Xol17 out17 0 0 0 vlogic vlogic ql17 sky130_fd_sc_hd__dlxtn_1
Xof17 0 out17 vlogic 0 0 vlogic vlogic qf17 sky130_fd_sc_hd__dfstp_1
Cwo17 out17 0 3f
Vout18 out18_c out18 0
Xol18 out18 0 0 0 vlogic vlogic ql18 sky130_fd_sc_hd__dlxtn_1
Xof18 0 out18 vlogic 0 0 vlogic vlogic qf18 sky130_fd_sc_hd__dfstp_1
Cwo18 out18 0 3f
Vout19 out19_c out19 0
Xol19 out19 0 0 0 vlogic vlogic ql19 sky130_fd_sc_hd__dlxtn_1
Xof19 0 out19 vlogic 0 0 vlogic vlogic qf19 sky130_fd_sc_hd__dfstp_1
Cwo19 out19 0 3f
Vout20 out20_c out20 0
Xol20 out20 0 0 0 vlogic vlogic ql20 sky130_fd_sc_hd__dlxtn_1
Xof20 0 out20 vlogic 0 0 vlogic vlogic qf20 sky130_fd_sc_hd__dfstp_1
Cwo20 out20 0 3f
Vout21 out21_c out21 0
Xol21 out21 0 0 0 vlogic vlogic ql21 sky130_fd_sc_hd__dlxtn_1
Xof21 0 out21 vlogic 0 0 vlogic vlogic qf21 sky130_fd_sc_hd__dfstp_1
Cwo21 out21 0 3f
Vout22 out22_c out22 0
Xol22 out22 0 0 0 vlogic vlogic ql22 sky130_fd_sc_hd__dlxtn_1
Xof22 0 out22 vlogic 0 0 vlogic vlogic qf22 sky130_fd_sc_hd__dfstp_1
Cwo22 out22 0 3f
Vout23 out23_c out23 0
Xol23 out23 0 0 0 vlogic vlogic ql23 sky130_fd_sc_hd__dlxtn_1
Xof23 0 out23 vlogic 0 0 vlogic vlogic qf23 sky130_fd_sc_hd__dfstp_1
Cwo23 out23 0 3f

* watch every rail with a checker
* Each pair of checkers 0 to 2 has one fired and one held rail, on either
* side, as in a valid word. Checker 3 sees six held rails, as for a pair at 11.
Xchk0 out0 out9 out10 out1 out2 out11 req ack flag_n0 vdd_chk0 0 amiplan_checker
Xchk1 out12 out3 out4 out13 out14 out5 req ack flag_n1 vdd_chk1 0 amiplan_checker
Xchk2 out6 out15 out16 out7 out8 out17 req ack flag_n2 vdd_chk2 0 amiplan_checker
Xchk3 out18 out19 out20 out21 out22 out23 req ack flag_n3 vdd_chk3 0 amiplan_checker
Cwf0 flag_n0 0 2f
Cwf1 flag_n1 0 2f
Cwf2 flag_n2 0 2f
Cwf3 flag_n3 0 2f

* play eval, ack and the terms from latches through 100 ohm
Xlev vdeval g_in 0 0 drive_src drive_src qeval sky130_fd_sc_hd__dlxtp_1
Rsev qeval eval 100
Xleh vdeval g_in 0 0 drive_src drive_src qeval_held sky130_fd_sc_hd__dlxtp_1
Rseh qeval_held eval_held 100
Xlak vdack g_in 0 0 drive_src drive_src qack sky130_fd_sc_hd__dlxtp_1
Rsak qack ack 100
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

* play req from a latch on vlogic, as the bench environment does
Xlrq vdreq g_in 0 0 vlogic vlogic qreq sky130_fd_sc_hd__dlxtp_1
Rsrq qreq req 100
Cwrq req 0 3f
Cwak ack 0 3f

* load each term to three column gates and its wire
XLT0A 0 term0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ OR pulldown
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
* term falls as late after eval as it does behind the real buffer, and the
* checkers refill after ack falls.
Astimulus [dfinish deval dack dreq dterm0 dterm1 dterm2 dterm3 dterm4 dterm5 dterm6 dterm7] stimulus
.model stimulus d_source input_file="column.source"
Alevel [deval dack dterm0 dterm1 dterm2 dterm3 dterm4 dterm5 dterm6 dterm7]
+ [vdeval vdack vdterm0 vdterm1 vdterm2 vdterm3 vdterm4 vdterm5 vdterm6 vdterm7] level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Alevel_req [dreq] [vdreq] level_req
.model level_req dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p
Afinish [dfinish] [stop] finish_level
.model finish_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.options klu trtol=1
.tran 50p 40n uic
.control
set num_threads=1
set nodes = ( v(vdd_src) v(vlogic_src) v(req) v(ack) v(eval) v(term0) v(term1) v(term2) v(term3) v(term4) v(term5) v(term6) v(term7) v(xcol0.col) v(xcol1.col) v(xcol2.col) v(xcol3.col) v(xcol4.col) v(xcol5.col) v(xcol6.col) v(xcol7.col) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vcol0_supply) i(vcol1_supply) i(vcol2_supply) i(vcol3_supply) i(vcol4_supply) i(vcol5_supply) i(vcol6_supply) i(vcol7_supply) i(vcol9_supply) i(vcol10_supply) i(vcol11_supply) i(vcol12_supply) i(vcol13_supply) i(vcol14_supply) i(vcol15_supply) i(vcol16_supply) i(vcol17_supply) i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7) i(vchk0_supply) i(vchk1_supply) i(vchk2_supply) i(vchk3_supply) v(flag_n0) v(flag_n1) v(flag_n2) v(flag_n3) )
save $nodes v(stop)
stop when v(stop) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata column.dat $nodes
.endc
