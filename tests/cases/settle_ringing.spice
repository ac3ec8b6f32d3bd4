* stand-in for ldo, for the settle bench tests: with FAST_SET low VOUT follows VREF through a series RLC low-pass
* (16 H, 1 nF, 126.491 kOhm, damping 0.5) that overshoots by exp(-pi / sqrt(3)), and while FAST_SET is high a
* 100 Ohm path holds the capacitor at VREF, so the pulsed start does not ring
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Rslow VREF A 126.491k
Lslow A N 16
Rfast VREF S 100
Sfast S N FAST_SET VSS fast_switch
.model fast_switch sw vt=0.5 ron=1m roff=1e12
Cfilter N VSS 1n
Eout VOUT VSS N VSS 1
.ends ldo
