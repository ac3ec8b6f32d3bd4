* stand-in for ldo whose inner nets follow VIN: GATE = 0.9 VIN, D2 = 0.5 VIN, TAIL = 0.75 VIN - 1.5 V and
* VOUT = VREF + 0.01 (VIN - 3.3 V)
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Rtop VIN GATE 1k
Rgate GATE VSS 9k
Rbottom VIN D2 5k
Rpair D2 VSS 5k
Etail TAIL SHIFT VIN VSS 0.75
Vtail SHIFT VSS -1.5
Eout VOUT TILT VREF VSS 1
Etilt TILT LEVEL VIN VSS 0.01
Vtilt LEVEL VSS -0.033
.ends ldo
