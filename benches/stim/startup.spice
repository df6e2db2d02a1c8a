* amiplan startup stimulus

* set the first run
* The control block of benches/startup.sp changes t_go (the rise of rst_n at
* its latch) and the vector (va vb vc) for each later run, so the run lines at
* the end must name the same vectors. A run without a request stops before
* the rails rise.
.param t_go=6n va=1 vb=1 vc=0

* open the input latches
Vg_in g_in vlogic 0

* hold reset until t_go
Vdrst_n vdrst_n 0 pwl(0 0 {t_go} 0 {t_go+0.1n} {vlogic})

* raise one rail of each pair, then return to the spacer
Vda_t vda_t 0 pwl(0 0 {t_go+2n} 0 {t_go+2.1n} {vlogic*va} {t_go+7.7n} {vlogic*va} {t_go+7.8n} 0)
Vda_f vda_f 0 pwl(0 0 {t_go+2n} 0 {t_go+2.1n} {vlogic*(1-va)} {t_go+7.7n} {vlogic*(1-va)} {t_go+7.8n} 0)
Vdb_t vdb_t 0 pwl(0 0 {t_go+2n} 0 {t_go+2.1n} {vlogic*vb} {t_go+7.7n} {vlogic*vb} {t_go+7.8n} 0)
Vdb_f vdb_f 0 pwl(0 0 {t_go+2n} 0 {t_go+2.1n} {vlogic*(1-vb)} {t_go+7.7n} {vlogic*(1-vb)} {t_go+7.8n} 0)
Vdc_t vdc_t 0 pwl(0 0 {t_go+2n} 0 {t_go+2.1n} {vlogic*vc} {t_go+7.7n} {vlogic*vc} {t_go+7.8n} 0)
Vdc_f vdc_f 0 pwl(0 0 {t_go+2n} 0 {t_go+2.1n} {vlogic*(1-vc)} {t_go+7.7n} {vlogic*(1-vc)} {t_go+7.8n} 0)

* request once
Vdreq vdreq 0 pwl(0 0 {t_go+2.5n} 0 {t_go+2.6n} {vlogic} {t_go+7.5n} {vlogic} {t_go+7.6n} 0)

* name each run and its vector
* run 0 vector 6 power-up, 1 ns ramp
* run 1 no request power-up, 10 ns ramp
* run 2 no request power-up, 100 ns ramp
* run 3 vector 0 state (0,0)
* run 4 vector 3 state (0,1)
* run 5 vector 5 state (1,0)
* run 6 vector 7 state (1,1)
