* stand-in for ldo, for the step bench tests: 100 pF on VOUT, held at VREF through 1 GOhm, and a pass current that
* keeps its old value for a dead time after each load edge and equals the load from then on. It reads the bench's
* own t_rise, t_fall, edge and iload_high.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param dead_rise=30n dead_fall=20n
Rhold VREF VOUT 1g
Cout VOUT VSS 100p
Ipass VSS VOUT pwl(0 0 {t_rise + dead_rise} 0 {t_rise + dead_rise + 1p} {iload_high * dead_rise / edge}
+ {t_rise + edge} {iload_high} {t_fall + dead_fall} {iload_high} {t_fall + dead_fall + 1p}
+ {iload_high * (1 - dead_fall / edge)} {t_fall + edge} 0)
.ends ldo
