output noise of ldo

* the reference source is ideal and so noiseless
.param iload=10u

Vin vin 0 {vdd}
Vref vref 0 dc 1.2 ac 1
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 {iload}
Xdut vin 0 vout vout vref en fast ldo

.control
noise v(vout) Vref lin 1 100k 100k
setplot noise1
let vout_nv_100k = onoise_spectrum * 1e9
print vout_nv_100k
.endc
.end
