* amiplan handshake

.subckt amiplan_handshake req ack rst_n eval eval_b release miss_a miss_b miss_c hit_term vdd vss vlogic

* bring reset into the vdd domain
* The NMOS is twice the PMOS width so a 1.62 V rst_n still reads high on a 1.98 V vdd.
XMRP rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives four C-element reset gates
XMRN rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low threshold for a vlogic below vdd

* hold ack and eval low from the logic supply
* vlogic is up before vdd, so this inverter already drives both pulldowns when
* vdd starts to ramp. The vdd-domain reset takes hold only once vdd is past
* threshold, and until then the eval and ack drivers rise with vdd.
XMHP hold rst_n vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two 1 um gates, and vlogic is already up when they must be on
XMHN hold rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ releases both holds together with rst at ss_cold

* join req with the previous ack
Xc1 req ack_b rst x vdd vss amiplan_celement
XMABP ack_b ack vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one C-element input
XMABN ack_b ack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one C-element input

* order eval_b and eval
* eval_b falls before eval rises, and rises only once eval is low. eval falls
* only once x and release are both low, so release leaves before eval does.
XMEB1 ebi1 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ NOR2 of x and eval drives eval_b, series PMOS for 6 fF of wire and 13 gates
XMEB2 eval_b eval ebi1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ NOR2 of x and eval drives eval_b, series PMOS for 6 fF of wire and 13 gates
XMEB3 eval_b x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ evaluate entry starts here, so this edge is kept short
XMEB4 eval_b eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds eval_b low while eval is high, no edge to drive

XMY1 yi1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR2 of x and release into the eval NOR
XMY2 y release yi1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR2 of x and release into the eval NOR
XMY3 y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears y at evaluate entry
XMY4 y release vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds y low while release is high

XMEV1 evi1 eval_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NOR2 of eval_b and y drives eval, series PMOS for about 60 fF
XMEV2 eval y evi1 vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NOR2 of eval_b and y drives eval, series PMOS for about 60 fF
XMEV3 eval eval_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ eval_b only rises once eval is already low
XMEV4 eval y vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends evaluate within about 100 ps of y
XMEVH eval hold vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps eval near 0.1 V while a 0.5 ns vdd ramp drives the eval NOR, 0.42 um let it reach 0.3 V

* detect all three miss lines low
* Series PMOS put the NOR3 threshold low, below the interplane NAND's.
XMD1 det1 miss_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series against 0.84 NMOS put the threshold near 0.6 V
XMD2 det2 miss_b det1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series against 0.84 NMOS put the threshold near 0.6 V
XMD3 det miss_c det2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series against 0.84 NMOS put the threshold near 0.6 V
XMD4 det miss_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls det low as soon as any miss line precharges
XMD5 det miss_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls det low as soon as any miss line precharges
XMD6 det miss_c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls det low as soon as any miss line precharges

* delay the release margin
XMRC1 rc1 det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two plain stages, about 60 ps at tt
XMRC2 rc1 det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two plain stages, about 60 ps at tt
XMRC3 rc2 rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two plain stages, about 60 ps at tt
XMRC4 rc2 rc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two plain stages, about 60 ps at tt

* release when x and the delayed detector agree
XMRL1 rln x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ NAND2 of x and rc2, taper of 4 into the driver
XMRL2 rln rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ NAND2 of x and rc2, taper of 4 into the driver
XMRL3 rln x rlm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ x on the output side, so release falls quickly
XMRL4 rlm rc2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 of x and rc2, taper of 4 into the driver
XMRL5 release rln vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twelve slow NAND gates, the y NOR and 6 fF of wire, about 50 fF
XMRL6 release rln vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twelve slow NAND gates, the y NOR and 6 fF of wire, about 50 fF

* replicate an OR column with its output load
Xrep hit_term vss vss vss vss vss vss vss eval rep vdd vss amiplan_or_column
Xrepl rep ack vss vss vdd vdd repq sky130_fd_sc_hd__dlxtn_1
* The alarm block loads each rail with the D pin of a dfstp_1, and the
* checker with its rise-node NMOS, its sense NMOS and its keeper PMOS.
Xrepf ack rep vdd vss vss vdd vdd repf sky130_fd_sc_hd__dfstp_1
XMRCR vss rep vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ the checker's rise-node gate
XMRCS vss rep vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the checker's sense gate
XMRCK vdd rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the checker's rise-node keeper gate

* detect all three miss lines back high
* Series NMOS put the NAND3 threshold high, above the interplane NAND's.
XMH1 mlow miss_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMH2 mlow miss_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMH3 mlow miss_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XMH4 mlow miss_a mh1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack, high threshold
XMH5 mh1 miss_b mh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack, high threshold
XMH6 mh2 miss_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack, high threshold

* wait for the replica, hit_term and the miss lines
* Ack falls only after the replica is low, hit_term is low and every miss line
* is high, so a slow term cannot reach the next evaluate.
Xc3 hit_term mlow rst hm vdd vss amiplan_celement
Xc4 rep hm rst done vdd vss amiplan_celement

* delay the ack margin
XMAC1 ac1 done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two plain stages, about 60 ps at tt
XMAC2 ac1 done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two plain stages, about 60 ps at tt
XMAC3 ac2 ac1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two plain stages, about 60 ps at tt
XMAC4 ac2 ac1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two plain stages, about 60 ps at tt

* acknowledge once eval and the delayed done agree
Xc2 eval ac2 rst acki vdd vss amiplan_celement
XMAK1 akn acki vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ taper of 3 into the ack driver
XMAK2 akn acki vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ taper of 3 into the ack driver
XMAK3 ack akn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven latch gates, the replica flops, the alarm clocks and the port wire
XMAK4 ack akn vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven latch gates, the replica flops, the alarm clocks and the port wire
XMAKH ack hold vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps ack under 0.05 V while a 0.5 ns vdd ramp drives the ack driver

.ends amiplan_handshake
