* stand-in for ldo whose loop gain crosses 0 dB twice, the lower margin at the first crossing:
* T(s) = 0.5 s^2 / (s^2 + s w0/Q + w0^2), Q = 5 at 1 MHz
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
E1 M1 VSS VREF FB 0.5
R1 M1 N1 1.2566371
C1 N1 N2 25.330296n
L1 N2 VSS 1u
E2 VOUT VSS N2 VSS 1
.ends ldo
