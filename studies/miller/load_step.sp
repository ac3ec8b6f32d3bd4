load step of the Miller ldo, 0 to 2 mA and back with 100 ns edges, no boost

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 pwl(0 0 10u 0 10.1u 2m 60u 2m 60.1u 0)
Xdut vin 0 vout vout vref en fast ldo

.control
tran 5n 200u
meas tran droop_v min v(vout) from=10u to=60u
meas tran overshoot_v max v(vout) from=60u to=200u
meas tran release_min_v min v(vout) from=61u to=200u
meas tran late_pp_2m_v pp v(vout) from=50u to=60u
meas tran late_pp_zero_v pp v(vout) from=190u to=200u
print droop_v
print overshoot_v
print release_min_v
print late_pp_2m_v
print late_pp_zero_v
.endc
.end
