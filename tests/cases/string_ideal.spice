* stand-in for res_string_large, for the string bench tests: eight 10 kOhm segments, of which the bottom one is
* first times as long
.subckt res_string_large T0 T1 T2 T3 T4 T5 T6 T7 T8 B
.param first=1
R1 T0 T1 {first * 10k}
R2 T1 T2 10k
R3 T2 T3 10k
R4 T3 T4 10k
R5 T4 T5 10k
R6 T5 T6 10k
R7 T6 T7 10k
R8 T7 T8 10k
.ends res_string_large
