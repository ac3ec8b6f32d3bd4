power-up of ldo with EN tied to VIN, VIN ramped from 0 in 100 us, 10 uA load at 1.2 V

Vin vin 0 pwl(0 0 100u {vdd})
Vref vref 0 1.2
Vfast fast 0 0
* a resistor, because a current sink would pull VOUT below VSS while VIN is still low
Rload vout 0 120k
Xdut vin 0 vout vout vref vin fast ldo

.control
tran 10n 200u
meas tran peak_v max v(vout)
meas tran final_v find v(vout) at=200u
print peak_v final_v
.endc
.end
