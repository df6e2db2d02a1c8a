* amiplan interplane buffer

.subckt amiplan_buffer line release term vdd vss

* gate the line with release
XMPL nand line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slowed pull-up, spreads the precharge-phase current
XMPR nand release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slowed pull-up, spreads the precharge-phase current
XMNL nand line mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair sized for a fast term rise after release
XMNR mid release vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair sized for a fast term rise after release

* drive the term
XMPT term nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives three column gates and the term wire, about 8 fF
XMNT term nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slowed pull-down, spreads the precharge-phase current

* keep the line
XMKEEP line nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restores the droop in well under 1 ns and holds against pulldown leakage at ff_hot

.ends amiplan_buffer
