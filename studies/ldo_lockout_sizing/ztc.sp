zero-temperature-coefficient point of the lockout comparator, four 1u/10u NMOS in series

* run.sh puts the kit's path in place of $PDK_ROOT
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

Vd d 0 1
Vg g 0 0
Xm1 d g s1 0 sg13_hv_nmos w=1u l=10u ng=1
Xm2 s1 g s2 0 sg13_hv_nmos w=1u l=10u ng=1
Xm3 s2 g s3 0 sg13_hv_nmos w=1u l=10u ng=1
Xm4 s3 g 0 0 sg13_hv_nmos w=1u l=10u ng=1

.control
set num_threads=1
option temp=27
dc vg 0.6 1.6 1m
meas dc trip_vgs find v(g) when i(vd)=-0.14u
option temp=-40
dc vg 0.6 1.6 1m
option temp=125
dc vg 0.6 1.6 1m
let gap = i(vd) - dc2.i(vd)
let typical_ua = -dc1.i(vd) * 1e6
meas dc ztc_vgs when gap=0
meas dc ztc_ua find typical_ua when gap=0
.endc
.end
