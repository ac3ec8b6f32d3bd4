line step of ldo, VIN from 3.3 to 3.0 V and back with 1 us edges

* VIN takes the row's levels at every corner, not the corner's supply
.param iload=10u v_high=3.3 v_low=3.0 edge=1u t_fall=1u plateau=10u
.param t_rise={t_fall + edge + plateau}
.param stop={t_rise + edge + plateau}
.csparam stop={stop}

Vin vin 0 pwl(0 {v_high} {t_fall} {v_high} {t_fall + edge} {v_low} {t_rise} {v_low} {t_rise + edge} {v_high})
Vref vref 0 1.2
Vfast fast 0 0
Iload vout 0 {iload}
* EN is the VIN node itself. Through a 0 V source KLU needs about 45 Newton iterations a time step on the extracted
* netlist while VIN moves, and a run takes tens of minutes instead of seconds.
Xdut vin 0 vout vout vref vin fast ldo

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
set num_threads=1

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
optran 1 1 1 0 0 0

* steps of at most 50 ns, a twentieth of an edge
option reltol=1e-4 trtol=1
tran 20n $&stop 0 50n
let op_vout_v = v(vout)[0]

* distance of VOUT from 1.2 V either way, over the whole run
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
let below_mv = 1000 * (1.2 - vout_min_v)
let above_mv = 1000 * (vout_max_v - 1.2)
let excursion_mv = (below_mv + above_mv + abs(below_mv - above_mv)) / 2

print vout_min_v
print vout_max_v
print excursion_mv
print op_vout_v
.endc
.end
