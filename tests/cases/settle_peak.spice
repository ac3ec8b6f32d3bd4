* stand-in for ldo, for the settle bench tests: VOUT follows VREF through a 1 us RC low-pass, and FAST_SET reaches
* it through a 1 us high-pass with negative gain, so the falling edge (3.3 V in 100 ns) lifts VOUT by kick_v above
* 1.2 V at the end of the edge. The test sets kick_v.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param kick_v=0.1
Rfilter VREF N 1k
Cfilter N VSS 1n
Ckick FAST_SET P 1n
Rkick P VSS 1k
Eout VOUT K N VSS 1
Ekick K VSS P VSS {-kick_v / (3.3 * 10 * (1 - exp(-0.1)))}
.ends ldo
