* amiplan output checker

.subckt amiplan_checker_pair rail_t rail_f req_b quiet quiet_b hit lost_hit vdd vss

* record each rail's rise
* A rise node has no pulldown but its rail, so it keeps what any glitch took.
* The precharge PMOS's own off current, many times the rail NMOS's at every
* corner, holds it high.
XMPRT rose_t quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ refills about 3 fF while req and ack are low
XMRT rose_t rail_t vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, it conducts only about 7 uA/um at vdd/2 at ss and -40 C
XMPRF rose_f quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMPRT
XMRF rose_f rail_f vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMRT

* raise hit once both rise nodes are low
* The twin stacks take the rise nodes in both orders, so either valid rail
* charges exactly one inner node.
XMHT1 hit_a rose_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate keeps the rise node light, l=0.25 leaks 1000 times less than 0.15 at 125 C
XMHF1 hit rose_f hit_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMHT1
XMHF2 hit_b rose_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMHT1
XMHT2 hit rose_t hit_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMHT1
XMDH hit quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties hit while req and ack are low
XMDHA hit_a quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inner node starts low, so its charge does not depend on the last word
XMDHB hit_b quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMDHA

* arm once either rise node is low
* armed drops at req fall, before either rail can return to the spacer. The
* two inverters hold it back until a clean rising rail has shut its PMOS below.
XMAP1 arm_p req_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ OAI21 pull-up into one inverter
XMAP2 arm rose_t arm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small gate keeps the rise node light
XMAP3 arm rose_f arm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMAP2
XMAN1 arm req_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ends arming at req fall
XMAN2 arm rose_t arm_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds arm low until a rail rises
XMAN3 arm_n rose_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMAN2
XMAIP arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay stage
XMAIN arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay stage
XMADP armed arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ sources both fall PMOS and charges one fall node
XMADN armed arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drops armed within 50 ps of req fall

* raise a fall node while its rail is low and armed
* Each is a ratioed inverter of its rail powered from armed. The rail NMOS
* holds a valid rail's fall node low against the always-on PMOS, and lets it go
* as soon as the rail dips below about 0.6 vdd, where a PMOS gated by the rail
* would still be near off at ss and -40 C.
XMFTP fell_t vss armed vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 0.2 mA, lifts the fall node past Vtn within 10 ps of a dip
XMFTN fell_t rail_t vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about five times the PMOS at a full rail, so the node sits near 0.2 V
XMFFP fell_f vss armed vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMFTP
XMFFN fell_f rail_f vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMFTN
XMDFT fell_t quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the fall node while req and ack are low
XMDFF fell_f quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMDFT

* discharge lost_n once both fall nodes are high
* The twin stacks take the fall nodes in both orders and their inner nodes
* start high, so either valid rail discharges exactly one inner node and
* lost_n shares no charge.
XMPN lost_n quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ refills about 3 fF while req and ack are low
XMPNA lost_a quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inner node starts high
XMPNB lost_b quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMPNA
XMNT1 lost_n fell_t lost_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small gate keeps the fall node light
XMNF1 lost_a fell_f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMNT1
XMNF2 lost_n fell_f lost_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMNT1
XMNT2 lost_b fell_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMNT1
XMLHP lost_hit lost_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ strong pull-up raises the threshold, so a small drop of lost_n flags
XMLHN lost_hit lost_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one flag gate
XMKL lost_n lost_hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, holds lost_n against a valid pair's stack leakage through a 200 ns hold at 125 C

.ends amiplan_checker_pair

.subckt amiplan_checker s_t s_f d_t d_f p_t p_f req ack flag_n vdd vss

* bring req into the vdd domain
* The NMOS is twice the PMOS width, so a 1.62 V req still reads high on a 1.98 V vdd.
XMRBP req_b req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three OAI21 gates and one inverter
XMRBN req_b req vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ low threshold for a vlogic below vdd
XMRVP req_v req_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one NOR2 input
XMRVN req_v req_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one NOR2 input

* mark the quiet time between handshakes
XMQP1 quiet_p req_v vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR2 pull-up into fifteen predischarge gates
XMQP2 quiet ack quiet_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR2 pull-up into fifteen predischarge gates
XMQN1 quiet req_v vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ends the predischarge at req rise
XMQN2 quiet ack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ack only rises while req is already high
XMQBP quiet_b quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fifteen precharge gates
XMQBN quiet_b quiet vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fifteen precharge gates

* watch each output pair
Xs s_t s_f req_b quiet quiet_b hit_s lost_hit_s vdd vss amiplan_checker_pair
Xd d_t d_f req_b quiet quiet_b hit_d lost_hit_d vdd vss amiplan_checker_pair
Xp p_t p_f req_b quiet quiet_b hit_p lost_hit_p vdd vss amiplan_checker_pair

* drive flag_n low on any detector
* The six series PMOS only restore flag_n between handshakes.
XMF1 flag_1 hit_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR6 pull-up, back above vlogic/2 well before the next req
XMF2 flag_2 hit_d flag_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ equal to XMF1
XMF3 flag_3 hit_p flag_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ equal to XMF1
XMF4 flag_4 lost_hit_s flag_3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ equal to XMF1
XMF5 flag_5 lost_hit_d flag_4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ equal to XMF1
XMF6 flag_n lost_hit_p flag_5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ equal to XMF1
XMF7 flag_n hit_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ beats the series pull-up many times over
XMF8 flag_n hit_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMF7
XMF9 flag_n hit_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMF7
XMF10 flag_n lost_hit_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMF7
XMF11 flag_n lost_hit_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMF7
XMF12 flag_n lost_hit_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMF7

.ends amiplan_checker
