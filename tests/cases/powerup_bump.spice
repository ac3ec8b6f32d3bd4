* stand-in for ldo, for the power-up bench tests: VOUT follows VIN up to 1.2 V, and in the transient with ramp r_pulsed
* and FAST_SET pulsed (or r_held with FAST_SET low) a 5 us bump of bump_pulsed (bump_held) starts 5 us after the ramp.
* It reads the bench's own vdd, ramp and fast_on. VOUT is written from time rather than from v(VIN), because a time
* step across the bend at 1.2 V keeps the linearized value of v(VIN), which came out 12 uV high with 500 ns steps.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param bump_pulsed=0 r_pulsed=1u bump_held=0 r_held=1u
.param height={fast_on * bump_pulsed * (abs(ramp - r_pulsed) < 1e-9) + (1 - fast_on) * bump_held * (abs(ramp - r_held) < 1e-9)}
Bout VOUT VSS v = min(vdd * time / ramp, 1.2) + height * (time > ramp + 5u) * (time < ramp + 10u)
.ends ldo
