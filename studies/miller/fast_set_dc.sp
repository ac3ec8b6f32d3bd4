VOUT of the Miller ldo while FAST_SET is asserted, 10 uA load

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Iload vout 0 10u
Xdut vin 0 vout vout vref en fast ldo

.control
op
let vout_v = v(vout)
let high_pct = (v(vout) / 1.2 - 1) * 100
print vout_v
print high_pct
.endc
.end
