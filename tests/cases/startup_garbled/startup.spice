* startup test runs
* run 0 vector 6 power-up, 1 ns ramp
