brown-out of ldo: VIN dips from the corner's supply below the lockout's falling threshold for 20 us and returns, EN tied to VIN

* the dip's edges are 1 us; FAST_SET stays low, so VOUT follows VF, which C_F holds through the dip
.param low=1.5
Vin vin 0 dc 0 pwl(0 0 10u {vdd} 200u {vdd} 201u {low} 221u {low} 222u {vdd})
Vref vref 0 1.2
Vfast fast 0 0
Rload vout 0 120k
Xdut vin 0 vout vout vref vin fast ldo

.control
set num_threads=1
tran 50n 400u 0 100n uic
meas tran before_v find v(vout) at=199u
meas tran dip_min_v min v(vout) from=201u to=222u
meas tran ug_min_v min v(xdut.ug) from=201u to=222u
meas tran after_peak_v max v(vout) from=222u to=400u
meas tran after_end_v find v(vout) at=399u
print before_v dip_min_v ug_min_v after_peak_v after_end_v
.endc
.end
