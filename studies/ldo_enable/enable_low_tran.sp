supply current and the load cascode gate of ldo 2 ms after EN falls

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo

.control
tran 100n 2.01m
meas tran supply_a find i(Vin) at=2.01m
meas tran vcp_v find v(xdut.vcp) at=2.01m
let supply_na = -supply_a * 1e9
print supply_na vcp_v
.endc
.end
