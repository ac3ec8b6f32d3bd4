* stand-in for ldo, for the settle bench tests: VOUT follows VREF through a 1 us RC low-pass, and FAST_SET reaches
* it through a 1 us high-pass with negative gain, so the falling edge (3.3 V in 100 ns) kicks VOUT up by 0.99 times
* the 1 percent band of 1.2 V
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Rfilter VREF N 1k
Cfilter N VSS 1n
Ckick FAST_SET P 1n
Rkick P VSS 1k
Eout VOUT K N VSS 1
Ekick K VSS P VSS {-0.99 * 0.012 / (3.3 * 10 * (1 - exp(-0.1)))}
.ends ldo
