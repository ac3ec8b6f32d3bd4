start-up kick of ldo: PB as ENB falls at enable, VIN steady

* ENB falls some microseconds after EN, once C_U and N1 have discharged and UG is high
Vin vin 0 dc {vdd}
Vref vref 0 dc 1.2
Ven en 0 dc 0 pwl(0 0 10u 0 10.001u {vdd})
Vfast fast 0 0
Rload vout 0 120k
Xdut vin 0 vout vout vref en fast ldo

.control
set num_threads=1
tran 1n 30u 9.9u 1n
meas tran pb_before find v(xdut.pb) at=9.99u
meas tran kick_at find v(xdut.pb) when v(xdut.enb)=0.1 fall=1
let kick_v = pb_before - kick_at
print kick_v
.endc
.end
