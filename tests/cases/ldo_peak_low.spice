* stand-in for ldo whose loop gain crosses 0 dB twice, the lower margin at the second crossing:
* T(s) = 0.5 w0^2 / (s^2 + s w0/Q + w0^2), Q = 5 at 1 MHz
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
E1 M1 VSS VREF FB 0.5
R1 M1 N1 1.2566371
L1 N1 N2 1u
C1 N2 VSS 25.330296n
E2 VOUT VSS N2 VSS 1
.ends ldo
