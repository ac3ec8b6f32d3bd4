load step of ldo, 0 to 2 mA and back with 100 ns edges

* VOUT carries only the block's own 100 pF
Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 pwl(0 0 10u 0 10.1u 2m 40u 2m 40.1u 0)
Xdut vin 0 vout vout vref en fast ldo

.control
tran 1n 70u
meas tran rest_v find v(vout) at = 9.9u
meas tran low_v min v(vout) from = 10u to = 40u
meas tran loaded_v find v(vout) at = 39.9u
meas tran high_v max v(vout) from = 40u to = 70u
meas tran vc_low_v min v(xdut.vc) from = 10u to = 40u
meas tran vc_rest_v find v(xdut.vc) at = 9.9u
meas tran loaded_pp pp v(vout) from = 30u to = 40u
meas tran rest_pp pp v(vout) from = 60u to = 70u
let late_pp_mv = max(loaded_pp, rest_pp) * 1000
let droop_mv = (rest_v - low_v) * 1000
let release_mv = (high_v - loaded_v) * 1000
let vc_dip_mv = (vc_rest_v - vc_low_v) * 1000
print droop_mv release_mv vc_dip_mv late_pp_mv
.endc
.end
