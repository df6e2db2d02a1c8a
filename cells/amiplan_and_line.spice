* amiplan AND-plane line

.subckt amiplan_and_line line in0 in1 in2 eval eval_b vdd vss

* precharge the line
XMPRE line eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 15 fF back to vdd well inside 1 ns at ss_cold

* switch the foot above the pulldowns
XMFOOT line eval foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as a pulldown, so a one-hit row falls in about 100 ps at tt

* pull down on any true input
XMIN0 foot in0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one conducting pulldown in series with the foot switch sets the slowest fall
XMIN1 foot in1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to in0 so every rail sees the same gate
XMIN2 foot in2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to in0 so every rail sees the same gate

* predischarge the foot
XMPDIS foot eval_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only has to empty about 4 fF during precharge

* pad the line
* The gate oxide of this device holds the line at least three times the foot's
* capacitance, so charge sharing at evaluate entry costs under 25% of vdd.
XMPAD vss line vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.0 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 12 fF of gate oxide in inversion while the line is high

.ends amiplan_and_line
