bias loop gain of ldo, by a probe that the test puts between X and the gate of XMb1
Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 10u
Xdut vin 0 vout vout vref en fast ldo
.control
ac dec 100 1 1g
let gain = -v(xdut.x) / v(xdut.probe)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac ugf_hz when gain_db = 0 fall = 1
meas ac phase_ugf find phase at = ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg
.endc
.end
