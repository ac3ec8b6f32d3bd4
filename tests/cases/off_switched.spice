* stand-in for ldo, for the off bench tests: VIN supplies i_on while EN is above 1 V and i_off below it, and VOUT
* is held at 1.2 V
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param i_on=20u i_off=0
Bsupply VIN VSS i = i_off + (i_on - i_off) * (v(EN, VSS) > 1)
Eout VOUT VSS VREF VSS 1
.ends ldo
