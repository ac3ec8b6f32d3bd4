* stand-in for ldo, for the zout bench tests: VOUT sits behind two parallel RLC tanks in series, whose impedance
* peaks near the resistance of each at 1/(2 pi sqrt(LC)). The inductors carry the DC load.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param r_low=150 l_low=5.968u c_low=4.244n r_high=200 l_high=198.9n c_high=318.3p
Eout SOURCE VSS VREF VSS 1
Rlow SOURCE MID {r_low}
Llow SOURCE MID {l_low}
Clow SOURCE MID {c_low}
Rhigh MID VOUT {r_high}
Lhigh MID VOUT {l_high}
Chigh MID VOUT {c_high}
.ends ldo
