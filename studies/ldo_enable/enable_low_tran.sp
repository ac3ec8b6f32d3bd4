supply current and the load cascode gate of ldo 2 ms after EN falls

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo


* start the operating point near its EN-high solution, which spares the gmin stepping that ngspice falls back on.
* The values are constants, taken at VIN = 2.7 V with the pass gate low, because ngspice-45 stops on a nodeset
* expression for a node that is missing, as it is in the stand-ins of the bench tests.
.nodeset v(vout)=1.2 v(xdut.vf)=1.2 v(xdut.x)=1.21 v(xdut.gate)=1.6 v(xdut.cm)=1.6
.nodeset v(xdut.p1)=2.56 v(xdut.p2)=2.56 v(xdut.o1)=1.77 v(xdut.vcp)=1.79 v(xdut.pb)=1.76
.nodeset v(xdut.su)=1.76 v(xdut.nb1)=1.86 v(xdut.fsb)=2.7 v(xdut.enb)=0 v(xdut.tf)=0 v(xdut.bte)=0
.nodeset v(xdut.d1)=1.03 v(xdut.d2)=1.03 v(xdut.cx)=1.03 v(xdut.tail)=0.29
.nodeset v(xdut.nb)=0.87 v(xdut.vc1)=0.87 v(xdut.vc)=1.96 v(xdut.bt)=0.4 v(xdut.n1)=0.05
.nodeset v(xdut.ut)=2.01 v(xdut.us)=2.01 v(xdut.div)=1.46 v(xdut.uh)=0.24

.control
* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail; a step of zero turns that off
optran 1 1 1 0 0 0
tran 100n 2.01m
meas tran supply_a find i(Vin) at=2.01m
meas tran vcp_v find v(xdut.vcp) at=2.01m
let supply_na = -supply_a * 1e9
print supply_na vcp_v
.endc
.end
