* stand-in for ldo, for the step bench tests: VOUT follows VREF exactly, and a sine of ring_hz is added over the last
* 20 us of the 2 mA plateau (ring_high) and of the zero-load plateau (ring_low). It reads the bench's own t_fall,
* stop and late.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param ring_high=2.6m ring_low=0 ring_hz=1e6
Bout VOUT VSS v = v(VREF) + sin(2 * pi * ring_hz * time) * (ring_high * (time > {t_fall - 2 * late}) * (time < {t_fall})
+ + ring_low * (time > {stop - 2 * late}))
.ends ldo
