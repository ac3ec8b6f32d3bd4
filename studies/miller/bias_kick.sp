bias loop of the Miller ldo without C_B, kicked by a 1 mV step on VREF

Vin vin 0 {vdd}
Vref vref 0 pwl(0 1.2 1u 1.2 1.01u 1.201)
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 10u
Xdut vin 0 vout vout vref en fast ldo

.control
tran 1n 20u
meas tran early_pp_v pp v(xdut.pb) from=2u to=5u
meas tran late_pp_v pp v(xdut.pb) from=15u to=20u
meas tran late_mean_v avg v(xdut.pb) from=15u to=20u
meas tran first_rise when v(xdut.pb)=late_mean_v td=15u rise=1
meas tran last_rise when v(xdut.pb)=late_mean_v td=15u rise=11
let period_s = (last_rise - first_rise) / 10
print early_pp_v
print late_pp_v
print period_s
.endc
.end
