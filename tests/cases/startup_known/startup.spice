* startup test runs
* run 0 vector 6 power-up, 1 ns ramp
* run 1 no request power-up, 10 ns ramp
* run 2 vector 5 state (1,1)
