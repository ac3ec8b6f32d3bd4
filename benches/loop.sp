loop gain of ldo by a voltage probe between VOUT and FB

* FB drives only gates, so the series source breaks the loop without loading it
.param iload=10u

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en 0 {vdd}
Vfast fast 0 0
Iload vout 0 {iload}
Vprobe fb vout dc 0 ac 1
Xdut vin 0 vout fb vref en fast ldo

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
* from the nodeset the op would stop a few mV short at the pass gate under the default reltol
option reltol=1e-5

* ngspice-45 falls back on a 10 us transient when gmin and source stepping fail, and takes where it ends for the
* operating point. A step of zero turns that off, so the analysis fails instead; the first three keep the usual steps.
optran 1 1 1 0 0 0

op
let op_vout_v = v(vout)
print op_vout_v

ac dec 100 10 1g
let gain = -v(vout) / v(fb)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at = 10

* margin at every 0 dB crossing, rising or falling
let last = length(gain_db) - 1
let db_low = gain_db[0, last - 1]
let db_high = gain_db[1, last]
let crossing = (db_low ge 0) ne (db_high ge 0)
let step = db_low / ((db_low - db_high) * crossing + 1 - crossing)
let phase_low = phase[0, last - 1]
let phase_at = phase_low + (phase[1, last] - phase_low) * step
let hz_low = real(frequency[0, last - 1])
let hz_at = hz_low * (real(frequency[1, last]) / hz_low) ^ step
let margin = (180 - abs(phase_at)) * crossing + 1000 * (1 - crossing)
let crossings = length(crossing) * mean(crossing)

* pm_deg is the least margin, and ugf_hz the crossing that sets it. A loop gain above 0 dB at a phase of 180
* degrees or more caps pm_deg at 180 less the largest such phase, which is zero or below. With no crossing in the sweep
* no margin can be read, so pm_deg is -180.
let pm_deg = vecmin(margin)
let ugf_hz = vecmax(hz_at * (margin eq pm_deg) * crossing)
let phase_above = vecmax(abs(phase) * (gain_db gt 0))
if phase_above ge 180
  let pm_deg = min(pm_deg, 180 - phase_above)
end
if crossings eq 0
  let pm_deg = -180
end

* gain margin from the highest loop gain wherever the phase reaches 180 degrees, 400 dB if it never does
let lagging = abs(phase) ge 180
let gain_margin_db = -vecmax(gain_db * lagging - 400 * (1 - lagging))
print crossings
print ugf_hz
print pm_deg
print gain_margin_db
.endc
.end
