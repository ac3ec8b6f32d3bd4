* stand-in for ldo, for the filter bench tests: VF is VREF through R_F on C_F, and a conductance of 1/ron, switched in
* while FAST_SET is above 0.5 V, shorts R_F; VOUT is a buffered copy of VF. A behavioural source stands for the
* switch, because ngspice's own switch model kept its off state from the operating point into the AC analysis.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param ron=5k
Rf VREF VF 10meg
Cf VF VSS 25p
Bfs VREF VF i = (v(FAST_SET, VSS) > 0.5) * v(VREF, VF) / ron
Eout VOUT VSS VF VSS 1
.ends ldo
