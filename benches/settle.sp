settling of ldo from a cold start, FAST_SET pulsed and held low

* VIN rises in 1 us from a cold start with every capacitor discharged, EN is held low until t0, and EN, VREF and
* FAST_SET then rise together; FAST_SET falls after t_fast
.param iload=10u t0=5u edge=100n t_fast=20u fast_on=1
.csparam t0={t0} stop_pulsed={t0 + 100u} stop_held_low={t0 + 3m} fast_end={t0 + t_fast}

* the load is a resistor because a current sink would pull the discharged output below VSS before the pass
* device turns on; it draws iload at the final value
Vin vin 0 dc {vdd} pwl(0 0 1u {vdd})
Vref vref 0 dc 1.2 pwl(0 0 {t0} 0 {t0 + edge} 1.2)
Ven en 0 dc {vdd} pwl(0 0 {t0} 0 {t0 + edge} {vdd})
Vfast fast 0 dc 0 pwl(0 0 {t0} 0 {t0 + edge} {fast_on * vdd} {t0 + t_fast} {fast_on * vdd} {t0 + t_fast + edge} 0)
Rload vout 0 {1.2 / iload}
Xdut vin 0 vout vout vref en fast ldo

* start the final operating point near its EN-high solution, which spares the gmin stepping that ngspice falls back on.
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

* final value, EN high and FAST_SET low. The operating point takes the default solver, on which it converges at
* ff, -40 C, 3.6 V and ff, 125 C, 2.7 V where KLU's does not, and the transients go back to KLU. The default solver
* does not spare the cold start its stops on a timestep too small: 1 of 72 pulsed runs on the extracted netlist at
* ff, -40 C, 2.7 V stopped under it and 2 of 72 under KLU, which is 2.4 times faster (studies/ldo_release_hazard)
option sparse
option reltol=1e-5
op
option klu
option reltol=1e-4
let final_v = v(vout)
let band_v = 0.01 * final_v

* start with FAST_SET pulsed, the step capped at 100 ns. A 200 ns cap reads the settling of a 1 us time constant
* too early.
tran 50n $&stop_pulsed 0 100n uic

* settling is the last crossing back into the 1 percent band, interpolated between samples. A run that ends
* outside the band, or never leaves it because the start was not cold, gives its own length instead, so the
* row fails rather than the run being voided.
let error = abs(v(vout) - op1.final_v) - op1.band_v
let last = vecmax((error gt 0) * vector(length(time)))
let never = (last ge length(time) - 1) + (vecmax(error gt 0) eq 0)
let before = (1 - never) * last
let crossing = time[before] + (time[before + 1] - time[before]) * error[before] / ((1 - never) * (error[before] - error[before + 1]) + never)
let t_settle_us = (never * time[length(time) - 1] + (1 - never) * crossing - t0) * 1e6
let peak_pulsed_v = vecmax(v(vout))

* the pre-charge must bring VOUT to 90 percent before FAST_SET falls; a positive margin says it did. The first
* sample at or above the level is found by vector arithmetic, because a meas that finds no crossing voids the run:
* a run that never reaches the level gives its own length, and the margin turns negative
let level_v = 0.9 * op1.final_v
let above = v(vout) ge level_v
let first = vecmin(above * vector(length(time)) + (1 - above) * length(time))
let reached = first lt length(time)
let hi = reached * first + (1 - reached) * (length(time) - 1)
let lo = hi - (hi gt 0)
let step_v = v(vout)[hi] - v(vout)[lo]
let t_ninety = reached * (time[lo] + (time[hi] - time[lo]) * (level_v - v(vout)[lo]) / (step_v + (step_v eq 0))) + (1 - reached) * time[length(time) - 1]
let t90_us = (t_ninety - t0) * 1e6
let fast_margin_us = (fast_end - t_ninety) * 1e6

* same start with FAST_SET held low
alterparam fast_on=0
reset

* under the default reltol this run stopped on a timestep too small at 513 us (ss, -40 C, 3.6 V, extracted)
option reltol=1e-4
tran 5u $&stop_held_low uic
let error = abs(v(vout) - op1.final_v) - op1.band_v
let last = vecmax((error gt 0) * vector(length(time)))
let never = (last ge length(time) - 1) + (vecmax(error gt 0) eq 0)
let before = (1 - never) * last
let crossing = time[before] + (time[before + 1] - time[before]) * error[before] / ((1 - never) * (error[before] - error[before + 1]) + never)
let t_held_low_us = (never * time[length(time) - 1] + (1 - never) * crossing - t0) * 1e6
let peak_held_low_v = vecmax(v(vout))

let t_settle_us = tran1.t_settle_us
let t90_us = tran1.t90_us
let fast_margin_us = tran1.fast_margin_us
let speedup = t_held_low_us / t_settle_us
let vout_peak_v = (peak_held_low_v + tran1.peak_pulsed_v + abs(peak_held_low_v - tran1.peak_pulsed_v)) / 2
let final_v = op1.final_v
let op_vout_v = final_v
print final_v
print t_settle_us
print t90_us
print fast_margin_us
print t_held_low_us
print speedup
print vout_peak_v
print op_vout_v
.endc
.end
