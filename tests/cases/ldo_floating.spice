* stand-in for ldo whose operating point ngspice reaches only by its transient fallback: VOUT follows VREF and VIN
* draws 3.3 uA at 3.3 V, but FLOAT is held by capacitors alone, so the matrix of the operating point is singular
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Eout VOUT VSS VREF VSS 1
Rsupply VIN VSS 1Meg
Cfloat FLOAT VSS 1p
Ccouple FLOAT VIN 1p
.ends ldo
