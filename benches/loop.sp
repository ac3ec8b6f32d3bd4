loop gain of ldo by a voltage probe between VOUT and FB

* FB drives only gates, so the series source breaks the loop without loading it
.param iload=10u

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 {iload}
Vprobe fb vout dc 0 ac 1
Xdut vin 0 vout fb vref en fast ldo

.control
ac dec 100 10 1g
let gain = -v(vout) / v(fb)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac ugf_hz when gain_db = 0 fall = 1
meas ac phase_ugf find phase at = ugf_hz
let pm_deg = 180 + phase_ugf
meas ac dc_gain_db find gain_db at = 10

* gain margin from the highest loop gain wherever the phase lag reaches 180 degrees, 400 dB if it never does
let lagging = real(phase) le -180
let gain_margin_db = -vecmax(real(gain_db) * lagging - 400 * (1 - lagging))
print pm_deg
print gain_margin_db
.endc
.end
