bias start-up of ldo after EN rises

* X, PB and NB start where EN low parks them; the load is left out, so VOUT does not go below VSS
Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 pwl(0 0 1u 0 1.1u {vdd})
Vfast fast 0 0
Xdut vin 0 vout vout vref en fast ldo
.ic v(xdut.x)=0 v(xdut.pb)={vdd} v(xdut.nb)=0 v(vout)=0
* VF starts pre-charged to VREF, as FAST_SET leaves it. cap_cmim puts 55 mOhm in front of its capacitor, so the
* .ic goes on the internal node of each C_F unit too; on VF alone the discharged units would pull it to 0 V.
.ic v(xdut.vf)=1.2 v(xdut.xcf1.1)=1.2 v(xdut.xcf2.1)=1.2 v(xdut.xcf3.1)=1.2 v(xdut.xcf4.1)=1.2

.control
tran 10n 40u uic
meas tran x_up when v(xdut.x)=1.08 rise=1
let start_us = (x_up - 1.1e-6) * 1e6
meas tran vf_at_en find v(xdut.vf) at=1.1u
let vf_v = vf_at_en
print start_us vf_v
.endc
.end
