supply current of ldo with EN low, 2 ms after EN falls

* from the operating point with EN high, FAST_SET low and no load
.param t_off=10u edge=100n stop=2.01m
.csparam stop={stop}

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 dc {vdd} pwl(0 {vdd} {t_off} {vdd} {t_off + edge} 0)
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo

* start the operating point near its EN-high solution, as in the quiescent bench
.nodeset v(vout)=1.2 v(xdut.vf)=1.2 v(xdut.x)=1.21 v(xdut.gate)=1.6 v(xdut.cm)=1.6
.nodeset v(xdut.p1)=2.56 v(xdut.p2)=2.56 v(xdut.o1)=1.77 v(xdut.vcp)=1.79 v(xdut.pb)=1.76
.nodeset v(xdut.su)=1.76 v(xdut.nb1)=1.86 v(xdut.fsb)=2.7 v(xdut.enb)=0 v(xdut.tf)=0 v(xdut.bte)=0
.nodeset v(xdut.d1)=1.03 v(xdut.d2)=1.03 v(xdut.cx)=1.03 v(xdut.tail)=0.29
.nodeset v(xdut.nb)=0.87 v(xdut.vc1)=0.87 v(xdut.vc)=1.96 v(xdut.bt)=0.4 v(xdut.n1)=0.05
.nodeset v(xdut.ut)=2.01 v(xdut.us)=2.01 v(xdut.div)=1.46 v(xdut.uh)=0.24

.control
set num_threads=1

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
optran 1 1 1 0 0 0

tran 1u $&stop
let op_vout_v = v(vout)[0]

* the mean over the last 10 us, which a single sample of the step-to-step current noise would not give
let from = stop - 10e-6
meas tran supply_a avg i(Vin) from=$&from to=$&stop
let off_na = -1e9 * supply_a
print off_na
print op_vout_v
.endc
.end
