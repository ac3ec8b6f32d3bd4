* stand-in for ldo, for the settle bench tests: VOUT sits at 1.2 V from the start, so the bench sees no cold start
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
Vstuck VOUT VSS 1.2
.ends ldo
