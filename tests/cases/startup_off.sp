start-up current of ldo with EN low

* Vsense is put in series with the start-up path by the test
Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 0
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo

.control
* ngspice-45 would otherwise fall back on a 10 us transient, whose end is no operating point
optran 1 1 1 0 0 0

op
let startup_na = abs(i(v.xdut.vsense)) * 1e9
print startup_na
.endc
.end
