* amiplan bench supplies

* ramp vlogic, then vdd, while rst_n is held low
Vlogic vlogic_src 0 pwl(0 0 0.5n {vlogic})
Vdd vdd_src 0 pwl(0 0 1n 0 1.5n {vdd})
