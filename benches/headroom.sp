pass gate range of ldo over the input supply

* top_v is the room left above the pass gate for the amplifier's PMOS load, bottom_v the room below it for the
* output cascode and pair_v the drain-source voltage of the input pair; each must stay above a saturation voltage
* over the whole supply range
.param iload=10u

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en vin 0
Vfast fast 0 0
Iload vout 0 {iload}
Xdut vin 0 vout vout vref en fast ldo

.control
dc Vin 2.7 3.6 0.05
let top = v(vin) - v(xdut.gate)
let bottom = v(xdut.gate) - v(xdut.d2)
let pair = v(xdut.d2) - v(xdut.tail)
meas dc top_v min top
meas dc bottom_v min bottom
meas dc pair_v min pair
meas dc vout_low_v min v(vout)
meas dc vout_high_v max v(vout)
print top_v bottom_v pair_v vout_low_v vout_high_v
.endc
.end
