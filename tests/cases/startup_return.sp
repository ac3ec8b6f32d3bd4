bias loop of ldo opened at the gate of XMb1, driven at 0 V

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 10u
Xdut vin 0 vout vout vref en fast ldo

.control
* ngspice-45 would otherwise fall back on a 10 us transient, whose end is no operating point
optran 1 1 1 0 0 0

op
let return_v = v(xdut.x)
print return_v
.endc
.end
