* stand-in for ldo made of resistors and capacitors, for the bench tests: VOUT follows VREF through a 1 kHz RC
* low-pass, a tenth of any VIN ripple reaches VOUT, and VIN draws 3.3 uA at 3.3 V. VF follows VREF through a 100 Hz
* RC low-pass and drives nothing.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Rref VREF VOUT 159.15494k
Cout VOUT VSS 1n
Rtop VIN MID 900k
Rbottom MID VSS 100k
Gripple VSS VOUT MID VSS {1 / 159.15494k}
Rf VREF VF 1.5915494Meg
Cf VF VSS 1n
.ends ldo
