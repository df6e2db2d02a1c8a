* amiplan output checker

.subckt amiplan_checker_pair rail_t rail_f req_v quiet_b hit_b lost_n vdd vss

* record each rail's rise
* A rise node is discharged by its rail alone, so it keeps what any glitch
* took. Its keeper runs through a PMOS gated by the rail, which is nearly off
* once the rail passes vdd/2, so a wrong rail only fights the keeper's tail.
XMPRT rose_t quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ refills about 3 fF while req and ack are low
XMRT rose_t rail_t vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 16 uA at vdd/2 at ss and -40 C, about 5 uA/fF on the rise node
XMKRT rose_t rail_t keep_t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper off while the rail is high
XMKUT keep_t up_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper off once the rise is read
XMUTP up_t rose_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ the one reader, skewed to trip after a small fall
XMUTN up_t rose_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the one reader
XMPRF rose_f quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMPRT
XMRF rose_f rail_f vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ equal to XMRT
XMKRF rose_f rail_f keep_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMKRT
XMKUF keep_f up_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMKUT
XMUFP up_f rose_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMUTP
XMUFN up_f rose_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMUTN

* flag a pair at 11
* Twin stacks take the two rises in both orders, and their inner nodes are
* filled between handshakes, so each word empties exactly one of them. They
* are filled from vdd, not emptied to vss, because a valid rise is still read
* for a while after the precharge starts at ss and -40 C, and an emptied inner
* node then pulled hit_b low through the stack's top device.
XMHP1 hit_b up_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restores hit_b between handshakes
XMHP2 hit_b up_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMHP1
XMHT1 hit_b up_t hit_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin stack, rise of t on top
XMHF1 hit_x up_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin stack
XMHF2 hit_b up_f hit_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin stack, rise of f on top
XMHT2 hit_y up_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin stack
XMFHX hit_x quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fills the inner node between handshakes
XMFHY hit_y quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to XMFHX

* arm the pair once either rail has risen, until req falls
* arm_b is an OAI21 of the two rises and req. Its series pull-ups are twins,
* which every handshake reopens, so neither keeps charge.
XMAN1 arm_b up_t arm_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ arms within one gate of the rise node
XMAN2 arm_b up_f arm_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMAN1
XMAN3 arm_x req_v vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ foot on req, already on when a rail rises
XMAP1 arm_b req_v vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ disarms within 50 ps of req fall, well before the spacer
XMAT1 arm_y up_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds arm_b high until a rail rises
XMAF1 arm_b up_f arm_y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin of XMAT2
XMAF2 arm_z up_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin of XMAT1
XMAT2 arm_b up_t arm_z vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin of XMAF1

* sense both rails low while armed
* A ratioed NOR of the two rails. One bias PMOS sets its current whichever
* rail is high, and arm_b switches it, so no node charges after arming and
* the current flows only while the pair is armed.
XMBL low arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 uA at ss and -40 C, so the rail trips near 0.7 vdd
XMLT low rail_t vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds low below a threshold at a full rail
XMLF low rail_f vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XMLT
XMHL low arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives low to vss while disarmed

* hold a lost rail until req and ack are both low
XMPL lost_n quiet_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ refills about 3 fF while req and ack are low
XMNL lost_n low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small gate keeps low light
XMILP lost lost_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ keeper drive, skewed so a small drop lets go
XMILN lost lost_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper drive
XMKL lost_n lost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, holds lost_n through a 200 ns hold at 125 C

.ends amiplan_checker_pair

.subckt amiplan_checker s_t s_f d_t d_f p_t p_f req ack flag_n vdd vss

* bring req into the vdd domain
* The NMOS is twice the PMOS width, so a 1.62 V req still reads high on a 1.98 V vdd.
XMRBP req_b req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one inverter
XMRBN req_b req vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ low threshold for a vlogic below vdd
XMRVP req_v req_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three arming gates and one NOR2 input
XMRVN req_v req_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three arming gates and one NOR2 input

* mark the quiet time between handshakes
XMQP1 quiet_p req_v vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR2 pull-up, drives the quiet_b inverter
XMQP2 quiet ack quiet_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR2 pull-up, drives the quiet_b inverter
XMQN1 quiet req_v vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ends the precharge at req rise
XMQN2 quiet ack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ack only rises while req is already high
XMQBP quiet_b quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fifteen precharge gates
XMQBN quiet_b quiet vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fifteen precharge gates

* watch each output pair
Xs s_t s_f req_v quiet_b hit_b_s lost_n_s vdd vss amiplan_checker_pair
Xd d_t d_f req_v quiet_b hit_b_d lost_n_d vdd vss amiplan_checker_pair
Xp p_t p_f req_v quiet_b hit_b_p lost_n_p vdd vss amiplan_checker_pair

* merge the pairs
* The series devices of the NAND3 and NOR2 gates only restore flag_n between
* handshakes, and every clean handshake leaves their inner nodes the same.
XMGHP1 hit_any hit_b_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND3 of the three pair flags
XMGHP2 hit_any hit_b_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMGHP1
XMGHP3 hit_any hit_b_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMGHP1
XMGHN1 hit_any hit_b_s hit_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restore only
XMGHN2 hit_m1 hit_b_d hit_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restore only
XMGHN3 hit_m2 hit_b_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restore only
XMGLP1 lost_any lost_n_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND3 of the three lost flags
XMGLP2 lost_any lost_n_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMGLP1
XMGLP3 lost_any lost_n_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal to XMGLP1
XMGLN1 lost_any lost_n_s lost_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restore only
XMGLN2 lost_m1 lost_n_d lost_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restore only
XMGLN3 lost_m2 lost_n_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restore only
XMFP1 flag_m hit_any vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR2 pull-up, back above vlogic/2 well before the next req
XMFP2 flag_n lost_any flag_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ equal to XMFP1
XMFN1 flag_n hit_any vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls flag_n low on any pair at 11
XMFN2 flag_n lost_any vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls flag_n low on any lost rail

.ends amiplan_checker
