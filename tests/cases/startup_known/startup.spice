* startup test runs
* run 0 vector 6 power-up
* run 1 vector 5 state (1,1)
