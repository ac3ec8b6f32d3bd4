* stand-in for ldo with a loop gain that is unstable: T(s) = A / (1 + s/w1) * w0^2 / (s^2 + s w0/Q + w0^2),
* A = 1000, pole at 1 kHz, Q = 30 at 10 MHz. The gain is 9.5 dB above 0 dB at 10 MHz, where the lag is 180 degrees.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Gin VSS N1 VREF FB 1m
R1 N1 VSS 1meg
C1 N1 VSS 159.15494p
E2 M2 VSS N1 VSS 1
R2 M2 N2 2.0943951
L2 N2 N3 1u
C2 N3 VSS 253.30296p
E3 VOUT VSS N3 VSS 1
.ends ldo
