* amiplan C-element

.subckt amiplan_celement a b rst y vdd vss

* pull the inverted state up when both inputs are low
XMPA pu a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, five times the keeper NMOS
XMPB yb b pu vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, five times the keeper NMOS

* pull it down when both are high
XMNA yb a nd vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, overpowers the keeper PMOS about 10 to 1
XMNB nd b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, overpowers the keeper PMOS about 10 to 1

* hold the state
XMKP yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, only holds the state
XMKN yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, only holds the state

* clear the stored state during reset
* Reset must reach yb itself, because forcing y alone leaves the weak keeper
* to clear a stored 1, which took up to 1.4 ns at ss_cold.
XMRSP rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local reset inverter, one gate load
XMRSN rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local reset inverter, one gate load
XMCLR yb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ beats the keeper NMOS by about 8 to 1

* drive the output, forced low by reset
XMPO1 yo yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-up stack, doubled for the series pair
XMPO2 y rst yo vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-up stack, doubled for the series pair
XMNO1 y yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the stacked pull-up
XMNO2 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds y low during reset

.ends amiplan_celement
