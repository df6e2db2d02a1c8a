* amiplan bench environment
.include benches/env_io.spice

* array under test
Xdut a_t a_f b_t b_f c_t c_f req ack s_t s_f d_t d_f p_t p_f rst_n flag_n vdd 0 vlogic amiplan
