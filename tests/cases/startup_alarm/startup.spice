* startup test runs
* run 0 vector 6 power-up, 1 ns ramp
* run 1 vector 6 state (0,0)
