* synthetic checker cases
* case 0 clean at 0.0 ns: word 0
* case 1 clean at 6.0 ns: word 5
* case 2 pair at 12.0 ns: word 6, rail s_f
* case 3 pair at 18.0 ns: word 0, rail d_t
* case 4 pair at 24.0 ns: word 4, rail p_t
* case 5 pair at 30.0 ns: word 7, rail s_f
* case 6 lost at 36.0 ns: word 2, rail d_t
* case 7 lost at 42.0 ns: word 2, rail s_f
* case 8 lost at 48.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
* case 9 lost at 54.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
* case 10 lost at 60.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
* case 11 lost at 66.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
* case 12 lost at 72.0 ns: word 1, rail p_t, way rail, width 0.04, sweep True
* case 13 shallow at 78.0 ns: word 7, rail s_t
* case 14 pair at 84.0 ns: word 0, rail d_t, end 0.0
* case 15 lost at 90.0 ns: word 2, rail d_t
