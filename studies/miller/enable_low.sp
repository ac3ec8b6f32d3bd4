VOUT of the Miller ldo with EN low, no load

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 0
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo

.control
op
let vout_v = v(vout)
print vout_v
.endc
.end
