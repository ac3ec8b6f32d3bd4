bias start-up of ldo after EN rises

* X, PB and NB start where EN low parks them; the load is left out, so VOUT does not go below VSS
Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 pwl(0 0 1u 0 1.1u {vdd})
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo
.ic v(xdut.x)=0 v(xdut.pb)={vdd} v(xdut.nb)=0 v(xdut.vf)=1.2 v(vout)=0

.control
tran 10n 40u uic
meas tran x_up when v(xdut.x)=1.08 rise=1
let start_us = (x_up - 1.1e-6) * 1e6
print start_us
.endc
.end
