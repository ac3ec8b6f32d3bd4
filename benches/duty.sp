wake-up load on ldo, three bursts of 2 mA over a 10 uA floor

* from the operating point at the floor; each burst holds 2 mA for 100 us between 1 us edges, every 1 ms
.param i_floor=10u i_burst=2m edge=1u width=100u period=1m t_first=10u max_step=20u
.param stop={t_first + 3 * period}
.csparam stop={stop} max_step={max_step}
.csparam from1={t_first + edge + width} to1={t_first + period}
.csparam from2={t_first + period + edge + width} to2={t_first + 2 * period}
.csparam from3={t_first + 2 * period + edge + width} to3={stop}

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 pulse({i_floor} {i_burst} {t_first} {edge} {edge} {width} {period})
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

.control
set num_threads=1

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
optran 1 1 1 0 0 0

* the source's corners are breakpoints, so the steps shrink at every edge and grow up to max_step between them.
* The tolerances are tighter than the defaults, which read the release undershoot a few mV off.
option reltol=1e-4 trtol=1
tran $&max_step $&stop
let op_vout_v = v(vout)[0]

* each window runs from the start of a falling edge to the start of the next rising edge
meas tran low1_v min v(vout) from=$&from1 to=$&to1
meas tran low2_v min v(vout) from=$&from2 to=$&to2
meas tran low3_v min v(vout) from=$&from3 to=$&to3
meas tran high1_v max v(vout) from=$&from1 to=$&to1
meas tran high2_v max v(vout) from=$&from2 to=$&to2
meas tran high3_v max v(vout) from=$&from3 to=$&to3
let low12 = (low1_v + low2_v - abs(low1_v - low2_v)) / 2
let vout_min_v = (low12 + low3_v - abs(low12 - low3_v)) / 2
let high12 = (high1_v + high2_v + abs(high1_v - high2_v)) / 2
let vout_max_v = (high12 + high3_v + abs(high12 - high3_v)) / 2
print vout_min_v
print vout_max_v
print op_vout_v
.endc
.end
