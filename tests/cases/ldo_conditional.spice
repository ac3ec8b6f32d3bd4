* stand-in for ldo whose loop is only conditionally stable: T(s) = A (1 + s/wz)^2 / (1 + s/wp)^3, A = 10000,
* poles at 1 kHz and zeros at 10 kHz. The lag passes 180 degrees near 3 kHz, 50 dB above 0 dB, and is back near 100
* degrees at the crossing.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Gin VSS N1 VREF FB 10m
R1 N1 VSS 1meg
C1 N1 VSS 159.15494p
E2 M2 VSS N1 VSS 1
R2 M2 N2 1k
C2 N2 VSS 159.15494n
E3 M3 VSS N2 VSS 1
R3 M3 N3 1k
C3 N3 VSS 159.15494n

* each zero adds the derivative of its input, read as the current of a capacitor
E4 M4 VSS N3 VSS 1
C4 M4 S4 15.915494n
V4 S4 VSS 0
H4 D4 VSS V4 1k
E5 Z4 D4 M4 VSS 1
E6 M6 VSS Z4 VSS 1
C6 M6 S6 15.915494n
V6 S6 VSS 0
H6 D6 VSS V6 1k
E7 VOUT D6 M6 VSS 1
.ends ldo
