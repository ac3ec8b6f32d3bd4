supply current and the load cascode gate of ldo with EN low, by operating point

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 0
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo

.control
op
let supply_ua = -i(Vin) * 1e6
let vcp_v = v(xdut.vcp)
print supply_ua vcp_v
.endc
.end
