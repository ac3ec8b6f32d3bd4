power-up of ldo with EN tied to VIN, VIN ramped from 0 in 1 us, 10 us and 1 ms, FAST_SET pulsed and held low

* FAST_SET rises with VIN and falls t_fast after the ramp ends, or stays low (fast_on=0); the load is a resistor,
* because a current sink would pull VOUT below VSS while VIN is still low
.param ramp=1u t_fast=20u fast_on=1 edge=100n iload=10u
.csparam vin_good={2.7 / vdd}

Vin vin 0 dc 0 pwl(0 0 {ramp} {vdd})
Vref vref 0 1.2
Vfast fast 0 dc 0 pwl(0 0 {ramp} {fast_on * vdd} {ramp + t_fast} {fast_on * vdd} {ramp + t_fast + edge} 0)
Rload vout 0 {1.2 / iload}
Xdut vin 0 vout vout vref vin fast ldo

.control
set num_threads=1

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
* The transients start from every node at 0 V with uic, which is the state at VIN = 0 V, where no device conducts
* and the operating point has no solution to find.
optran 1 1 1 0 0 0

* the fast ramps with the step capped at 100 ns and 60 us after the ramp, the slow one at 500 ns, so that the
* lockout's release is not taken in one step; the 10 us ramp with
* FAST_SET pulsed runs 100 us past the ramp, for its settling
alterparam ramp=1u
reset
tran 10n 61u 0 100n uic
let peak_v = vecmax(v(vout))

alterparam ramp=10u
reset
tran 10n 110u 0 100n uic
let peak_v = vecmax(v(vout))

* settling from VIN reaching 2.7 V into 1 percent of the value at the end of the run
let final_v = v(vout)[length(time) - 1]
let error = abs(v(vout) - final_v) - 0.01 * final_v
let last = vecmax((error gt 0) * vector(length(time)))
let outside = vecmax(error gt 0)
let crossing = time[last] + (time[last + 1] - time[last]) * error[last] / (error[last] - error[last + 1] + 1 - outside)
* an output that is settled before VIN reaches 2.7 V, or never leaves the band, reads zero
let t_settle_us = outside * (crossing - vin_good * 10e-6) * 1e6
let t_settle_us = (t_settle_us + abs(t_settle_us)) / 2

alterparam ramp=1m
reset
tran 1u 1.06m 0 500n uic
let peak_v = vecmax(v(vout))

alterparam fast_on=0
alterparam ramp=1u
reset
tran 10n 61u 0 100n uic
let peak_v = vecmax(v(vout))

alterparam ramp=10u
reset
tran 10n 70u 0 100n uic
let peak_v = vecmax(v(vout))

alterparam ramp=1m
reset
tran 1u 1.06m 0 500n uic
let peak_v = vecmax(v(vout))

let peak_pulsed_v = (tran1.peak_v + tran2.peak_v + abs(tran1.peak_v - tran2.peak_v)) / 2
let peak_pulsed_v = (peak_pulsed_v + tran3.peak_v + abs(peak_pulsed_v - tran3.peak_v)) / 2
let peak_held_low_v = (tran4.peak_v + tran5.peak_v + abs(tran4.peak_v - tran5.peak_v)) / 2
let peak_held_low_v = (peak_held_low_v + tran6.peak_v + abs(peak_held_low_v - tran6.peak_v)) / 2
let vout_peak_v = (peak_pulsed_v + peak_held_low_v + abs(peak_pulsed_v - peak_held_low_v)) / 2
let t_settle_us = tran2.t_settle_us
print peak_pulsed_v
print peak_held_low_v
print vout_peak_v
print t_settle_us
.endc
.end
