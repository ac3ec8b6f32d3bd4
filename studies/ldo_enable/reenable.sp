VOUT of ldo when EN is raised again after 1 ms low, with C_F still charged, 10 uA load at 1.2 V

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 pwl(0 {vdd} 10u {vdd} 10.1u 0 1.01m 0 1.0101m {vdd})
Vfast fast 0 0
Rload vout 0 120k
Xdut vin 0 vout vout vref en fast ldo

.control
tran 100n 1.2m
meas tran vf_v find v(xdut.vf) at=1.01m
meas tran peak_v max v(vout) from=1.01m to=1.2m
meas tran final_v find v(vout) at=1.2m
print vf_v peak_v final_v
.endc
.end
