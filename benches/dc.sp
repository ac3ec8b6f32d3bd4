dc output of ldo

.param iload=10u

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 {iload}
Xdut vin 0 vout vout vref en fast ldo

.control
op
let vout_v = v(vout)
let gate_headroom_v = v(vin) - v(xdut.gate)
print vout_v
print gate_headroom_v
.endc
.end
