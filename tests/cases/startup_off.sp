start-up current of ldo with EN low

* Vsense is put in series with the start-up path by the test
Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 0
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo

.control
op
let startup_na = abs(i(v.xdut.vsense)) * 1e9
print startup_na
.endc
.end
