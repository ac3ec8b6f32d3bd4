* stand-in for ldo, for the power-up bench tests: VOUT follows VIN up to 1.2 V, and in the transient with ramp r_pulsed
* and FAST_SET pulsed (or r_held with FAST_SET low) a 5 us bump of bump_pulsed (bump_held) starts 5 us after the ramp.
* It reads the bench's own ramp and fast_on.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param bump_pulsed=0 r_pulsed=1u bump_held=0 r_held=1u
.param height={fast_on * bump_pulsed * (abs(ramp - r_pulsed) < 1e-9) + (1 - fast_on) * bump_held * (abs(ramp - r_held) < 1e-9)}
Bout VOUT VSS v = min(v(VIN, VSS), 1.2) + height * (time > ramp + 5u) * (time < ramp + 10u)
.ends ldo
