power-up of the Miller ldo with EN tied to VIN, VIN ramped from 0 in 10 us, 10 uA load at 1.2 V

Vin vin 0 pwl(0 0 10u {vdd})
Vref vref 0 1.2
Vfast fast 0 0
* a resistor, because a current sink would pull VOUT below VSS while VIN is still low
Rload vout 0 120k
Xdut vin 0 vout vout vref vin fast ldo

.control
tran 5n 60u
meas tran peak_v max v(vout)
meas tran final_v find v(vout) at=60u
meas tran bias_up_s when v(xdut.nb)=0.5 rise=1
print peak_v
print final_v
print bias_up_s
.endc
.end
