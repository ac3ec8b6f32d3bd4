* stand-in for ldo, for the power-up bench tests: VOUT is 1.2 V, plus, from the time VIN reaches 2.7 V, a step of
* step_v that decays with the time constant tau and a 100 kHz sine of amplitude wobble
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param step_v=0.1 tau=5u wobble=0
Bout VOUT VSS v = 1.2 + (v(VIN, VSS) > 2.7) * (step_v * exp(-(time - 2.7 / vdd * ramp) / tau)
+ + wobble * sin(2 * pi * 1e5 * time))
.ends ldo
