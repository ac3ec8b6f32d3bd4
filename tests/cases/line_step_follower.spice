* stand-in for ldo, for the line_step bench tests: VOUT sits offset above VREF and moves by gain times the change
* of VIN from 3.3 V
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param offset=0 gain=0.1
Bout VOUT VSS v = v(VREF) + offset + gain * (v(VIN, VSS) - 3.3)
.ends ldo
