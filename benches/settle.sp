settling of ldo from a cold start, FAST_SET pulsed and held low

* EN, VREF and FAST_SET rise together at t0 with C_F and C_OUT discharged, and FAST_SET falls after t_fast
.param iload=10u t0=1u edge=100n t_fast=20u fast_on=1
.csparam t0={t0} stop_pulsed={t0 + 100u} stop_held_low={t0 + 3m}

* the load is a resistor because a current sink would pull the discharged output below VSS before the pass
* device turns on; it draws iload at the final value
Vin vin 0 {vdd}
Vref vref 0 dc 1.2 pwl(0 0 {t0} 0 {t0 + edge} 1.2)
Ven en 0 dc {vdd} pwl(0 0 {t0} 0 {t0 + edge} {vdd})
Vfast fast 0 dc 0 pwl(0 0 {t0} 0 {t0 + edge} {fast_on * vdd} {t0 + t_fast} {fast_on * vdd} {t0 + t_fast + edge} 0)
Rload vout 0 {1.2 / iload}
Xdut vin 0 vout vout vref en fast ldo

.control
set num_threads=1

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
optran 1 1 1 0 0 0

* final value, EN high and FAST_SET low
op
let final_v = v(vout)
let band_v = 0.01 * final_v

* The cold start begins with EN low, where the amplifier and bias nodes have no DC path, and its operating point is
* reached only by the fallback at -40 C and at some corners at 27 C. The transients get the fallback's default back.
optran 1 1 1 100n 10u 0

* start with FAST_SET pulsed, the step capped at 100 ns. A 200 ns cap reads the settling of a 1 us time constant
* too early.
tran 50n $&stop_pulsed 0 100n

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

* same start with FAST_SET held low
alterparam fast_on=0
reset

* under the default reltol this run stopped on a timestep too small at 513 us (ss, -40 C, 3.6 V, extracted)
option reltol=1e-4
tran 5u $&stop_held_low
let error = abs(v(vout) - op1.final_v) - op1.band_v
let last = vecmax((error gt 0) * vector(length(time)))
let never = (last ge length(time) - 1) + (vecmax(error gt 0) eq 0)
let before = (1 - never) * last
let crossing = time[before] + (time[before + 1] - time[before]) * error[before] / ((1 - never) * (error[before] - error[before + 1]) + never)
let t_held_low_us = (never * time[length(time) - 1] + (1 - never) * crossing - t0) * 1e6
let peak_held_low_v = vecmax(v(vout))

let t_settle_us = tran1.t_settle_us
let speedup = t_held_low_us / t_settle_us
let vout_peak_v = (peak_held_low_v + tran1.peak_pulsed_v + abs(peak_held_low_v - tran1.peak_pulsed_v)) / 2
let final_v = op1.final_v
let op_vout_v = final_v
print final_v
print t_settle_us
print t_held_low_us
print speedup
print vout_peak_v
print op_vout_v
.endc
.end
