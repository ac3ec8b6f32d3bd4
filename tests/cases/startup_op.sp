operating point of ldo from the bias loop's reported zero-current state

* the guess is released after the first iterations, so the solver may move to any state
Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 2m
Xdut vin 0 vout vout vref en fast ldo
.nodeset v(xdut.x)=0 v(xdut.pb)={vdd - 0.5} v(xdut.nb)=0.03 v(vout)=0.81

.control
* ngspice-45 would otherwise fall back on a 10 us transient, whose end is no operating point
optran 1 1 1 0 0 0

op
let x_v = v(xdut.x)
let nb_v = v(xdut.nb)
let vout_v = v(vout)
print x_v nb_v vout_v
.endc
.end
