quiescent current of ldo

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo

.control
op
let iq_ua = -i(Vin) * 1e6
print iq_ua
.endc
.end
