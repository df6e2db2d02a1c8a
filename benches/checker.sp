* amiplan checker short deck
.include cells/amiplan_checker.spice
.include cells/amiplan_or_column.spice
.include benches/supplies.spice
.include benches/checker_env.spice

* play the short case table
* stimulus begin
* Written by python3 scripts/measure_checker.py --write-stimulus short.
* case 0 clean at 3.0 ns: word 2, order forward
* case 1 clean at 8.0 ns: word 5, order reverse, hold True
* case 2 pair at 213.0 ns: word 0, rail d_t, way rail, width 0.15, end 0.2
* case 3 lost at 218.0 ns: word 0, rail p_f, way rail, width 0.045, end 0.2
* case 4 pair at 223.0 ns: word 6, rail s_f, way rail, width 0.05
* case 5 pair at 228.0 ns: word 6, rail s_f, way rail, width 0.08
* case 6 pair at 233.0 ns: word 6, rail s_f, way rail, width 0.15
* case 7 lost at 238.0 ns: word 2, rail d_t, way rail, delay 0.6, width 0.0225
* case 8 lost at 243.0 ns: word 2, rail d_t, way rail, delay 0.6, width 0.025
* case 9 lost at 248.0 ns: word 2, rail d_t, way rail, delay 0.6, width 0.035
* case 10 shallow at 253.0 ns: word 7, rail s_t, way rail, delay 0.6, level 0.78
* case 11 shallow at 258.0 ns: word 7, rail s_t, way rail, delay 0.6, level 0.85
Vdreq vdreq 0 pwl(0.0000n 0 3.0000n 0 3.0500n {vlogic} 5.2000n {vlogic} 5.2500n 0 8.0000n 0
+ 8.0500n {vlogic} 210.2000n {vlogic} 210.2500n 0 213.0000n 0 213.0500n {vlogic}
+ 215.2000n {vlogic} 215.2500n 0 218.0000n 0 218.0500n {vlogic} 220.2000n {vlogic} 220.2500n 0
+ 223.0000n 0 223.0500n {vlogic} 225.2000n {vlogic} 225.2500n 0 228.0000n 0 228.0500n {vlogic}
+ 230.2000n {vlogic} 230.2500n 0 233.0000n 0 233.0500n {vlogic} 235.2000n {vlogic} 235.2500n 0
+ 238.0000n 0 238.0500n {vlogic} 240.2000n {vlogic} 240.2500n 0 243.0000n 0 243.0500n {vlogic}
+ 245.2000n {vlogic} 245.2500n 0 248.0000n 0 248.0500n {vlogic} 250.2000n {vlogic} 250.2500n 0
+ 253.0000n 0 253.0500n {vlogic} 255.2000n {vlogic} 255.2500n 0 258.0000n 0 258.0500n {vlogic}
+ 260.2000n {vlogic} 260.2500n 0)
Vdrst_n vdrst_n 0 pwl(0.0000n 0 2.0000n 0 2.0500n {vlogic} 7.1000n {vlogic} 7.1500n 0 7.6000n 0
+ 7.6500n {vlogic} 212.1000n {vlogic} 212.1500n 0 212.6000n 0 212.6500n {vlogic}
+ 217.1000n {vlogic} 217.1500n 0 217.6000n 0 217.6500n {vlogic} 222.1000n {vlogic} 222.1500n 0
+ 222.6000n 0 222.6500n {vlogic} 227.1000n {vlogic} 227.1500n 0 227.6000n 0 227.6500n {vlogic}
+ 232.1000n {vlogic} 232.1500n 0 232.6000n 0 232.6500n {vlogic} 237.1000n {vlogic} 237.1500n 0
+ 237.6000n 0 237.6500n {vlogic} 242.1000n {vlogic} 242.1500n 0 242.6000n 0 242.6500n {vlogic}
+ 247.1000n {vlogic} 247.1500n 0 247.6000n 0 247.6500n {vlogic} 252.1000n {vlogic} 252.1500n 0
+ 252.6000n 0 252.6500n {vlogic} 257.1000n {vlogic} 257.1500n 0 257.6000n 0 257.6500n {vlogic}
+ 262.1000n {vlogic} 262.1500n 0 262.6000n 0 262.6500n {vlogic})
Vdack ack_in 0 pwl(0.0000n {vdd} 4.9000n {vdd} 4.9500n 0 7.0000n 0 7.0500n {vdd} 9.9000n {vdd}
+ 9.9500n 0 212.0000n 0 212.0500n {vdd} 214.9000n {vdd} 214.9500n 0 217.0000n 0 217.0500n {vdd}
+ 219.9000n {vdd} 219.9500n 0 222.0000n 0 222.0500n {vdd} 224.9000n {vdd} 224.9500n 0
+ 227.0000n 0 227.0500n {vdd} 229.9000n {vdd} 229.9500n 0 232.0000n 0 232.0500n {vdd}
+ 234.9000n {vdd} 234.9500n 0 237.0000n 0 237.0500n {vdd} 239.9000n {vdd} 239.9500n 0
+ 242.0000n 0 242.0500n {vdd} 244.9000n {vdd} 244.9500n 0 247.0000n 0 247.0500n {vdd}
+ 249.9000n {vdd} 249.9500n 0 252.0000n 0 252.0500n {vdd} 254.9000n {vdd} 254.9500n 0
+ 257.0000n 0 257.0500n {vdd} 259.9000n {vdd} 259.9500n 0 262.0000n 0 262.0500n {vdd})
Vterm_s_t term_s_t 0 pwl(0.0000n 0 9.2000n 0 9.2400n {vdd} 211.5000n {vdd} 211.5400n 0
+ 224.0000n 0 224.0400n {vdd} 226.5000n {vdd} 226.5400n 0 229.0000n 0 229.0400n {vdd}
+ 231.5000n {vdd} 231.5400n 0 234.0000n 0 234.0400n {vdd} 236.5000n {vdd} 236.5400n 0
+ 254.0000n 0 254.0400n {vdd} 256.5000n {vdd} 256.5400n 0 259.0000n 0 259.0400n {vdd}
+ 261.5000n {vdd} 261.5400n 0)
Vterm_s_f term_s_f 0 pwl(0.0000n 0 4.0000n 0 4.0400n {vdd} 6.5000n {vdd} 6.5400n 0 214.0000n 0
+ 214.0400n {vdd} 216.5000n {vdd} 216.5400n 0 219.0000n 0 219.0400n {vdd} 221.5000n {vdd}
+ 221.5400n 0 239.0000n 0 239.0400n {vdd} 241.5000n {vdd} 241.5400n 0 244.0000n 0
+ 244.0400n {vdd} 246.5000n {vdd} 246.5400n 0 249.0000n 0 249.0400n {vdd} 251.5000n {vdd}
+ 251.5400n 0)
Vterm_d_t term_d_t 0 pwl(0.0000n 0 4.1000n 0 4.1400n {vdd} 6.5000n {vdd} 6.5400n 0 224.1000n 0
+ 224.1400n {vdd} 226.5000n {vdd} 226.5400n 0 229.1000n 0 229.1400n {vdd} 231.5000n {vdd}
+ 231.5400n 0 234.1000n 0 234.1400n {vdd} 236.5000n {vdd} 236.5400n 0 239.1000n 0
+ 239.1400n {vdd} 241.5000n {vdd} 241.5400n 0 244.1000n 0 244.1400n {vdd} 246.5000n {vdd}
+ 246.5400n 0 249.1000n 0 249.1400n {vdd} 251.5000n {vdd} 251.5400n 0 254.1000n 0
+ 254.1400n {vdd} 256.5000n {vdd} 256.5400n 0 259.1000n 0 259.1400n {vdd} 261.5000n {vdd}
+ 261.5400n 0)
Vterm_d_f term_d_f 0 pwl(0.0000n 0 9.1000n 0 9.1400n {vdd} 211.5000n {vdd} 211.5400n 0
+ 214.1000n 0 214.1400n {vdd} 216.5000n {vdd} 216.5400n 0 219.1000n 0 219.1400n {vdd}
+ 221.5000n {vdd} 221.5400n 0)
Vterm_p_t term_p_t 0 pwl(0.0000n 0 9.0000n 0 9.0400n {vdd} 211.5000n {vdd} 211.5400n 0
+ 254.2000n 0 254.2400n {vdd} 256.5000n {vdd} 256.5400n 0 259.2000n 0 259.2400n {vdd}
+ 261.5000n {vdd} 261.5400n 0)
Vterm_p_f term_p_f 0 pwl(0.0000n 0 4.2000n 0 4.2400n {vdd} 6.5000n {vdd} 6.5400n 0 214.2000n 0
+ 214.2400n {vdd} 216.5000n {vdd} 216.5400n 0 219.2000n 0 219.2400n {vdd} 221.5000n {vdd}
+ 221.5400n 0 224.2000n 0 224.2400n {vdd} 226.5000n {vdd} 226.5400n 0 229.2000n 0
+ 229.2400n {vdd} 231.5000n {vdd} 231.5400n 0 234.2000n 0 234.2400n {vdd} 236.5000n {vdd}
+ 236.5400n 0 239.2000n 0 239.2400n {vdd} 241.5000n {vdd} 241.5400n 0 244.2000n 0
+ 244.2400n {vdd} 246.5000n {vdd} 246.5400n 0 249.2000n 0 249.2400n {vdd} 251.5000n {vdd}
+ 251.5400n 0)
Veval_s_t eval_s_t 0 pwl(0.0000n 0 3.5000n 0 3.5300n {vdd} 6.5000n {vdd} 6.5300n 0 8.5000n 0
+ 8.5300n {vdd} 211.5000n {vdd} 211.5300n 0 213.5000n 0 213.5300n {vdd} 216.5000n {vdd}
+ 216.5300n 0 218.5000n 0 218.5300n {vdd} 221.5000n {vdd} 221.5300n 0 223.5000n 0
+ 223.5300n {vdd} 226.5000n {vdd} 226.5300n 0 228.5000n 0 228.5300n {vdd} 231.5000n {vdd}
+ 231.5300n 0 233.5000n 0 233.5300n {vdd} 236.5000n {vdd} 236.5300n 0 238.5000n 0
+ 238.5300n {vdd} 241.5000n {vdd} 241.5300n 0 243.5000n 0 243.5300n {vdd} 246.5000n {vdd}
+ 246.5300n 0 248.5000n 0 248.5300n {vdd} 251.5000n {vdd} 251.5300n 0 253.5000n 0
+ 253.5300n {vdd} 256.5000n {vdd} 256.5300n 0 258.5000n 0 258.5300n {vdd} 261.5000n {vdd}
+ 261.5300n 0)
Veval_s_f eval_s_f 0 pwl(0.0000n 0 3.5000n 0 3.5300n {vdd} 6.5000n {vdd} 6.5300n 0 8.5000n 0
+ 8.5300n {vdd} 211.5000n {vdd} 211.5300n 0 213.5000n 0 213.5300n {vdd} 216.5000n {vdd}
+ 216.5300n 0 218.5000n 0 218.5300n {vdd} 221.5000n {vdd} 221.5300n 0 223.5000n 0
+ 223.5300n {vdd} 226.5000n {vdd} 226.5300n 0 228.5000n 0 228.5300n {vdd} 231.5000n {vdd}
+ 231.5300n 0 233.5000n 0 233.5300n {vdd} 236.5000n {vdd} 236.5300n 0 238.5000n 0
+ 238.5300n {vdd} 241.5000n {vdd} 241.5300n 0 243.5000n 0 243.5300n {vdd} 246.5000n {vdd}
+ 246.5300n 0 248.5000n 0 248.5300n {vdd} 251.5000n {vdd} 251.5300n 0 253.5000n 0
+ 253.5300n {vdd} 256.5000n {vdd} 256.5300n 0 258.5000n 0 258.5300n {vdd} 261.5000n {vdd}
+ 261.5300n 0)
Veval_d_t eval_d_t 0 pwl(0.0000n 0 3.5000n 0 3.5300n {vdd} 6.5000n {vdd} 6.5300n 0 8.5000n 0
+ 8.5300n {vdd} 211.5000n {vdd} 211.5300n 0 213.5000n 0 213.5300n {vdd} 216.5000n {vdd}
+ 216.5300n 0 218.5000n 0 218.5300n {vdd} 221.5000n {vdd} 221.5300n 0 223.5000n 0
+ 223.5300n {vdd} 226.5000n {vdd} 226.5300n 0 228.5000n 0 228.5300n {vdd} 231.5000n {vdd}
+ 231.5300n 0 233.5000n 0 233.5300n {vdd} 236.5000n {vdd} 236.5300n 0 238.5000n 0
+ 238.5300n {vdd} 241.5000n {vdd} 241.5300n 0 243.5000n 0 243.5300n {vdd} 246.5000n {vdd}
+ 246.5300n 0 248.5000n 0 248.5300n {vdd} 251.5000n {vdd} 251.5300n 0 253.5000n 0
+ 253.5300n {vdd} 256.5000n {vdd} 256.5300n 0 258.5000n 0 258.5300n {vdd} 261.5000n {vdd}
+ 261.5300n 0)
Veval_d_f eval_d_f 0 pwl(0.0000n 0 3.5000n 0 3.5300n {vdd} 6.5000n {vdd} 6.5300n 0 8.5000n 0
+ 8.5300n {vdd} 211.5000n {vdd} 211.5300n 0 213.5000n 0 213.5300n {vdd} 216.5000n {vdd}
+ 216.5300n 0 218.5000n 0 218.5300n {vdd} 221.5000n {vdd} 221.5300n 0 223.5000n 0
+ 223.5300n {vdd} 226.5000n {vdd} 226.5300n 0 228.5000n 0 228.5300n {vdd} 231.5000n {vdd}
+ 231.5300n 0 233.5000n 0 233.5300n {vdd} 236.5000n {vdd} 236.5300n 0 238.5000n 0
+ 238.5300n {vdd} 241.5000n {vdd} 241.5300n 0 243.5000n 0 243.5300n {vdd} 246.5000n {vdd}
+ 246.5300n 0 248.5000n 0 248.5300n {vdd} 251.5000n {vdd} 251.5300n 0 253.5000n 0
+ 253.5300n {vdd} 256.5000n {vdd} 256.5300n 0 258.5000n 0 258.5300n {vdd} 261.5000n {vdd}
+ 261.5300n 0)
Veval_p_t eval_p_t 0 pwl(0.0000n 0 3.5000n 0 3.5300n {vdd} 6.5000n {vdd} 6.5300n 0 8.5000n 0
+ 8.5300n {vdd} 211.5000n {vdd} 211.5300n 0 213.5000n 0 213.5300n {vdd} 216.5000n {vdd}
+ 216.5300n 0 218.5000n 0 218.5300n {vdd} 221.5000n {vdd} 221.5300n 0 223.5000n 0
+ 223.5300n {vdd} 226.5000n {vdd} 226.5300n 0 228.5000n 0 228.5300n {vdd} 231.5000n {vdd}
+ 231.5300n 0 233.5000n 0 233.5300n {vdd} 236.5000n {vdd} 236.5300n 0 238.5000n 0
+ 238.5300n {vdd} 241.5000n {vdd} 241.5300n 0 243.5000n 0 243.5300n {vdd} 246.5000n {vdd}
+ 246.5300n 0 248.5000n 0 248.5300n {vdd} 251.5000n {vdd} 251.5300n 0 253.5000n 0
+ 253.5300n {vdd} 256.5000n {vdd} 256.5300n 0 258.5000n 0 258.5300n {vdd} 261.5000n {vdd}
+ 261.5300n 0)
Veval_p_f eval_p_f 0 pwl(0.0000n 0 3.5000n 0 3.5300n {vdd} 6.5000n {vdd} 6.5300n 0 8.5000n 0
+ 8.5300n {vdd} 211.5000n {vdd} 211.5300n 0 213.5000n 0 213.5300n {vdd} 216.5000n {vdd}
+ 216.5300n 0 218.5000n 0 218.5300n {vdd} 221.5000n {vdd} 221.5300n 0 223.5000n 0
+ 223.5300n {vdd} 226.5000n {vdd} 226.5300n 0 228.5000n 0 228.5300n {vdd} 231.5000n {vdd}
+ 231.5300n 0 233.5000n 0 233.5300n {vdd} 236.5000n {vdd} 236.5300n 0 238.5000n 0
+ 238.5300n {vdd} 241.5000n {vdd} 241.5300n 0 243.5000n 0 243.5300n {vdd} 246.5000n {vdd}
+ 246.5300n 0 248.5000n 0 248.5300n {vdd} 251.5000n {vdd} 251.5300n 0 253.5000n 0
+ 253.5300n {vdd} 256.5000n {vdd} 256.5300n 0 258.5000n 0 258.5300n {vdd} 261.5000n {vdd}
+ 261.5300n 0)
Vdip_s_t dip_s_t 0 pwl(0.0000n 0 254.6400n 0 254.7900n {0.78*vdd} 254.8400n {0.78*vdd}
+ 254.9900n 0 259.6400n 0 259.7900n {0.85*vdd} 259.8400n {0.85*vdd} 259.9900n 0)
Vdip_s_f dip_s_f 0 pwl(0.0000n 0)
Vdip_d_t dip_d_t 0 pwl(0.0000n 0 239.7400n 0 239.7600n {vdd} 239.7825n {vdd} 239.8025n 0
+ 244.7400n 0 244.7600n {vdd} 244.7850n {vdd} 244.8050n 0 249.7400n 0 249.7600n {vdd}
+ 249.7950n {vdd} 249.8150n 0)
Vdip_d_f dip_d_f 0 pwl(0.0000n 0)
Vdip_p_t dip_p_t 0 pwl(0.0000n 0)
Vdip_p_f dip_p_f 0 pwl(0.0000n 0 220.3150n 0 220.3350n {vdd} 220.3800n {vdd} 220.4000n 0)
Vlift_b_s_t lift_b_s_t 0 pwl(0.0000n {vdd})
Vlift_b_s_f lift_b_s_f 0 pwl(0.0000n {vdd} 224.5000n {vdd} 224.5200n 0 224.5700n 0
+ 224.5900n {vdd} 229.5000n {vdd} 229.5200n 0 229.6000n 0 229.6200n {vdd} 234.5000n {vdd}
+ 234.5200n 0 234.6700n 0 234.6900n {vdd})
Vlift_b_d_t lift_b_d_t 0 pwl(0.0000n {vdd} 215.2100n {vdd} 215.2300n 0 215.3800n 0
+ 215.4000n {vdd})
Vlift_b_d_f lift_b_d_f 0 pwl(0.0000n {vdd})
Vlift_b_p_t lift_b_p_t 0 pwl(0.0000n {vdd})
Vlift_b_p_f lift_b_p_f 0 pwl(0.0000n {vdd})
.tran 10p 263.0n 0 1n uic
* stimulus end

.options klu
.control
set wr_singlescale
set wr_vecnames
set nodes = ( v(vdd_src) v(vlogic_src) v(req) v(ack) v(rst_n) v(s_t) v(s_f) v(d_t) v(d_f) v(p_t) v(p_f) v(flag_n) v(alarm) )
save $nodes
run
wrdata checker.dat $nodes
.endc
.end
