* stand-in for ldo, for the settle bench tests: VOUT follows VREF through a 10 ms RC low-pass whatever FAST_SET
* does, as if the fast-set switch were open
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Rslow VREF N 10meg
Cfilter N VSS 1n
Eout VOUT VSS N VSS 1
.ends ldo
