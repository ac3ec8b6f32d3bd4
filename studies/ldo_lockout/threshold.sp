VIN-good lockout of ldo: the supply at which UG rises and falls, VIN swept slowly with EN tied to VIN

Vin vin 0 dc 0 pwl(0 0 2m {vdd} 4m 0)
Vref vref 0 1.2
Vfast fast 0 0
Rload vout 0 120k
Xdut vin 0 vout vout vref vin fast ldo

.control
set num_threads=1
tran 1u 4m 0 500n
meas tran rise_v find v(vin) when v(xdut.ug)=1 rise=1
meas tran fall_v find v(vin) when v(xdut.ug)=1 fall=1
let hysteresis_v = rise_v - fall_v
print rise_v fall_v hysteresis_v
.endc
.end
