* synthetic checker cases
* case 0 clean at 0.0 ns: word 3
* case 1 pair at 6.0 ns: word 3, rail d_f
* case 2 pair at 12.0 ns: word 6, rail s_f
* case 3 lost at 18.0 ns: word 5, rail p_t
* case 4 lost at 24.0 ns: word 2, rail d_t
* case 5 lost at 30.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
* case 6 lost at 36.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
* case 7 lost at 42.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
