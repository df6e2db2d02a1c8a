* synthetic checker cases
* case 0 clean at 0.0 ns: word 3
* case 1 pair at 6.0 ns: word 7, rail s_f
