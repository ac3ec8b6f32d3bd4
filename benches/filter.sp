reference filter corner of ldo

* the corner is read on VOUT, so it includes the loop, which is far faster than the filter
Vin vin 0 {vdd}
Vref vref 0 dc 1.2 ac 1
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 10u
Xdut vin 0 vout vout vref en fast ldo

.control
ac dec 40 1 100k
let response_db = db(v(vout))
meas ac low_db find response_db at = 1
let edge = low_db - 3
meas ac corner_hz when response_db = edge fall = 1
.endc
.end
