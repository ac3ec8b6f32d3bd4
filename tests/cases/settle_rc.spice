* stand-in for ldo, for the settle bench tests: VOUT is a buffered copy of VREF through an RC low-pass whose time
* constant is 200 us with FAST_SET low and 2 us while FAST_SET is high (200 kOhm beside 2.020202 kOhm, on 1 nF)
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Rslow VREF N 200k
Rfast VREF S 2.020202k
Sfast S N FAST_SET VSS fast_switch
.model fast_switch sw vt=0.5 ron=1m roff=1e12
Cfilter N VSS 1n
Eout VOUT VSS N VSS 1
.ends ldo
