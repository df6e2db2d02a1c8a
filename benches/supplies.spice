* amiplan bench supplies

* ramp vlogic, then vdd, while rst_n is held low
* The dc values serve only an operating point taken outside the transient.
Vlogic vlogic_src 0 dc {vlogic} pwl(0 0 0.5n {vlogic})
Vdd vdd_src 0 dc {vdd} pwl(0 0 1n 0 1.5n {vdd})
