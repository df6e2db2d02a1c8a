* amiplan startup bench
.include cells/amiplan_handshake.spice
.include cells/amiplan.spice
.include benches/env.spice
.include benches/stim/startup.spice

* ramp vdd with vlogic already up
* With up=1 vdd is also at full when the stored state is set.
.param up=0 t_ramp=1n
Vlogic vlogic_src 0 {vlogic}
Vdd vdd_src 0 pwl(0 {up*vdd} {t_ramp} {vdd})

* store a state in C1 and C2
* Reset is already low when the state is set, so each run shows whether reset
* alone clears it.
.param s1=0 s2=0
.ic v(xdut.xhs.x)={up*s1*vdd} v(xdut.xhs.xc1.yb)={up*(1-s1)*vdd}
+ v(xdut.eval)={up*s1*vdd} v(xdut.eval_b)={up*(1-s1)*vdd}
+ v(xdut.xhs.acki)={up*s2*vdd} v(xdut.xhs.xc2.yb)={up*(1-s2)*vdd}
+ v(ack)={up*s2*vdd} v(xdut.xhs.ack_b)={up*(1-s2)*vdd}

.options klu trtol=1
.control
set nodes = ( v(vdd_src) v(vlogic_src) v(rst_n) v(req) v(ack) v(alarm) v(flag_n) v(xdut.eval) v(xdut.xhs.x) v(xdut.xhs.xc1.yb) v(xdut.xhs.xc2.yb) v(a_t) v(a_f) v(b_t) v(b_f) v(c_t) v(c_f) v(s_t) v(s_f) v(d_t) v(d_f) v(p_t) v(p_f) v(qs_t) v(qs_f) v(qd_t) v(qd_f) v(qp_t) v(qp_f) )
save $nodes
set wr_singlescale
set wr_vecnames

* power up over 1 ns with reset held, then vector 6
* The ramps need no fine steps, so these runs cap the step at 0.5 ns (2 ns on
* the 100 ns ramp) and leave the handshake edges to the error control.
tran 50p 19n 0 0.5n
wrdata startup0.dat $nodes
destroy all

* power up over 10 ns and 100 ns, each without a request
* Each run stops just before the rails would rise, because two more handshakes
* (about 5 s of CPU each) would take the bench over its budget. The stored
* state (0,0) below starts from the same idle state.
alterparam t_ramp=10n
alterparam t_go=15n
reset
tran 50p 16.8n 0 0.5n
wrdata startup1.dat $nodes
destroy all

alterparam t_ramp=100n
alterparam t_go=105n
reset
tran 50p 106.8n 0 2n
wrdata startup2.dat $nodes
destroy all

* set the supplies at full from here on
alterparam up=1
alterparam t_go=3n

* stored state (0,0), then vector 0
alterparam s1=0
alterparam s2=0
alterparam va=0
alterparam vb=0
alterparam vc=0
reset
tran 50p 16n 0 0.5n
wrdata startup3.dat $nodes
destroy all

* stored state (0,1), then vector 3
alterparam s1=0
alterparam s2=1
alterparam va=0
alterparam vb=1
alterparam vc=1
reset
tran 50p 16n 0 0.5n
wrdata startup4.dat $nodes
destroy all

* stored state (1,0), then vector 5
alterparam s1=1
alterparam s2=0
alterparam va=1
alterparam vb=0
alterparam vc=1
reset
tran 50p 16n 0 0.5n
wrdata startup5.dat $nodes
destroy all

* stored state (1,1), then vector 7
alterparam s1=1
alterparam s2=1
alterparam va=1
alterparam vb=1
alterparam vc=1
reset
tran 50p 16n 0 0.5n
wrdata startup6.dat $nodes
destroy all
.endc
.end
