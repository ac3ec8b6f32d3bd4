enable of the Miller ldo with VIN and VREF present, EN raised in 100 ns, 10 uA load at 1.2 V

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 pwl(0 0 5u 0 5.1u {vdd})
Vfast fast 0 0
Rload vout 0 120k
Xdut vin 0 vout vout vref en fast ldo

.control
tran 5n 60u
meas tran peak_v max v(vout)
meas tran final_v find v(vout) at=60u
print peak_v
print final_v
.endc
.end
