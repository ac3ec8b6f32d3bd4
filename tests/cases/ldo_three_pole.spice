* stand-in for ldo whose loop gain is known: T(s) = A / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), A = 1000,
* poles at 1 kHz, 2 MHz and 5 MHz; VOUT = T(s) (VREF - FB)
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Gin VSS N1 VREF FB 1m
R1 N1 VSS 1meg
C1 N1 VSS 159.15494p
E2 M2 VSS N1 VSS 1
R2 M2 N2 1k
C2 N2 VSS 79.577472p
E3 M3 VSS N2 VSS 1
R3 M3 N3 1k
C3 N3 VSS 31.830989p
E4 VOUT VSS N3 VSS 1
.ends ldo
