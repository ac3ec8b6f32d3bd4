* stand-in for ldo with its bias loop already opened at X by the probe: X = -T(s) PROBE, where
* T(s) = A / (1 + s/w1) * w0^2 / (s^2 + s w0/Q + w0^2), A = 1000, pole at 1 kHz, Q = 30 at 10 MHz
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Rout VOUT VSS 1k
Vprobe PROBE X dc 0 ac 1
Gin VSS N1 VSS PROBE 1m
R1 N1 VSS 1meg
C1 N1 VSS 159.15494p
E2 M2 VSS N1 VSS 1
R2 M2 N2 2.0943951
L2 N2 N3 1u
C2 N3 VSS 253.30296p
E3 X VSS N3 VSS 1
.ends ldo
