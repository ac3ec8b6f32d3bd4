reference filter corner and VREF rejection of ldo

* the corner is read on VOUT, so it includes the loop, which is far faster than the filter
Vin vin 0 {vdd}
Vref vref 0 dc 1.2 ac 1
Ven en 0 {vdd}
Vfast fast 0 {fast_on * vdd}
.param fast_on=0
Iload vout 0 10u
Xdut vin 0 vout vout vref en fast ldo

* start the operating point near its EN-high solution, which spares the gmin stepping that ngspice falls back on.
* The values are constants, taken at VIN = 2.7 V with the pass gate low, because ngspice-45 stops on a nodeset
* expression for a node that is missing, as it is in the stand-ins of the bench tests.
.nodeset v(vout)=1.2 v(xdut.vf)=1.2 v(xdut.x)=1.21 v(xdut.gate)=1.6 v(xdut.cm)=1.6
.nodeset v(xdut.p1)=2.56 v(xdut.p2)=2.56 v(xdut.o1)=1.77 v(xdut.vcp)=1.79 v(xdut.pb)=1.76
.nodeset v(xdut.su)=1.76 v(xdut.nb1)=1.86 v(xdut.fsb)=2.7 v(xdut.enb)=0 v(xdut.tf)=0 v(xdut.bte)=0
.nodeset v(xdut.d1)=1.03 v(xdut.d2)=1.03 v(xdut.cx)=1.03 v(xdut.tail)=0.29
.nodeset v(xdut.nb)=0.87 v(xdut.vc1)=0.87 v(xdut.vc)=1.96 v(xdut.bt)=0.4 v(xdut.n1)=0.05
.nodeset v(xdut.ut)=2.01 v(xdut.us)=2.01 v(xdut.div)=1.46 v(xdut.uh)=0.24

* the default solver, because KLU's operating point fails on some faulted netlists
.options sparse

.control
* from the nodeset the op would stop a few mV short at the pass gate under the default reltol
option reltol=1e-5

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
optran 1 1 1 0 0 0

op
let op_vout_v = v(vout)
print op_vout_v

ac dec 40 1 1meg
let response_db = db(v(vout))
meas ac low_db find response_db at = 1
let edge = low_db - 3
meas ac corner_hz when response_db = edge fall = 1

* VREF at 100 kHz on VOUT, against the share that passes the filter (VF). A path from VREF that bypasses the
* filter, such as the bias loop, shows as the first above the second.
let filter_db = db(v(xdut.vf))
meas ac vref_rejection_db_100k find response_db at = 100k
meas ac filter_db_100k find filter_db at = 100k

* the pre-charge path: FAST_SET high closes the transmission gate across R_F, and VF's corner moves up from that of
* R_F C_F to that of the gate's resistance on C_F
alterparam fast_on=1
reset
op
ac dec 100 1 100meg
let fast_db = db(v(xdut.vf))
meas ac fast_low_db find fast_db at = 1
let fast_edge = fast_low_db - 3
meas ac fast_corner_hz when fast_db = fast_edge fall = 1
.endc
.end
