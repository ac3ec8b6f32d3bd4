supply rejection of ldo

.param iload=10u

Vin vin 0 dc {vdd} ac 1
Vref vref 0 1.2
Ven en vin 0
Vfast fast 0 0
Iload vout 0 {iload}
Xdut vin 0 vout vout vref en fast ldo

.control
ac dec 20 100 10meg
let rejection_db = -db(v(vout))
meas ac psrr_db_100k find rejection_db at = 100k
.endc
.end
