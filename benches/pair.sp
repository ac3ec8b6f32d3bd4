pair offset of diff_pair_large

* dvth_a shifts the threshold of side A as seen from its gate; the offset is V(GA drive) - V(GB) at equal drain currents.
* The tanh bound keeps Newton near the balance point, where the loop gain is the full gain.
.param dvth_a=0 vcm=1.2 itail=4u gain=1e9

Vcm cm 0 {vcm}
Vshift cm ga {dvth_a}
Bgb gb 0 v = v(cm) + 0.2 * tanh({gain} * (i(Vdb) - i(Vda)) / 0.2)
Vda da 0 {vdd - 1.1}
Vdb db 0 {vdd - 1.1}
Itail s 0 {itail}

Xdut da db ga gb s 0 diff_pair_large

.control
op
let offset_mv = (v(cm) - v(gb)) * 1000
print offset_mv
.endc
.end
