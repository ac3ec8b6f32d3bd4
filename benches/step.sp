load step of ldo, 0 to 2 mA and back with 100 ns edges

* from the operating point with EN high, FAST_SET low and no load
.param iload_high=2m edge=100n t_rise=2u plateau=50u late=10u
.param t_fall={t_rise + edge + plateau}
.param stop={t_fall + edge + plateau}
.csparam t_rise={t_rise} t_fall={t_fall} stop={stop} late={late}

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
* a corner 1 percent into each edge keeps the first step after it short, because ngspice takes that step by
* backward Euler, which overstates the charge drawn early in the ramp
Iload vout 0 pwl(0 0 {t_rise} 0 {t_rise + edge / 100} {iload_high / 100} {t_rise + edge} {iload_high}
+ {t_fall} {iload_high} {t_fall + edge / 100} {0.99 * iload_high} {t_fall + edge} 0)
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
set num_threads=1

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
optran 1 1 1 0 0 0

* tighter than the defaults, which move the droop by a few mV with the step size
option reltol=1e-4 trtol=1
tran 50n $&stop
let op_vout_v = v(vout)[0]

* excursion either way from the value at the start of each edge, up to the next edge or the end
meas tran rise_from_v find v(vout) at=$&t_rise
meas tran rise_min_v min v(vout) from=$&t_rise to=$&t_fall
meas tran rise_max_v max v(vout) from=$&t_rise to=$&t_fall
meas tran fall_from_v find v(vout) at=$&t_fall
meas tran fall_min_v min v(vout) from=$&t_fall to=$&stop
meas tran fall_max_v max v(vout) from=$&t_fall to=$&stop
let droop = rise_from_v - rise_min_v
let rise_mv = 1000 * (droop + rise_max_v - rise_from_v + abs(droop - rise_max_v + rise_from_v)) / 2
let release = fall_max_v - fall_from_v
let fall_mv = 1000 * (release + fall_from_v - fall_min_v + abs(release - fall_from_v + fall_min_v)) / 2
let deviation_mv = (rise_mv + fall_mv + abs(rise_mv - fall_mv)) / 2

* ringing that outlasts the step, over the last part of each plateau
let high_from = t_fall - late
let low_from = stop - late
meas tran high_pp_v pp v(vout) from=$&high_from to=$&t_fall
meas tran low_pp_v pp v(vout) from=$&low_from to=$&stop
let ripple_high_mv = 1000 * high_pp_v
let ripple_low_mv = 1000 * low_pp_v
let ripple_mv = (ripple_high_mv + ripple_low_mv + abs(ripple_high_mv - ripple_low_mv)) / 2

print rise_mv
print fall_mv
print deviation_mv
print ripple_high_mv
print ripple_low_mv
print ripple_mv
print op_vout_v
.endc
.end
