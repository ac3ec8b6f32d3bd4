caps ratio of cap_array_large

* one copy of the array per group, each with its own group driven and the rest at AC ground
.param freq=1meg ratio=1

Va a 0 dc 0 ac 1
Vb b 0 dc 0 ac 1
Xgroup_a a 0 0 cap_array_large
Xgroup_b 0 b 0 cap_array_large

.control
ac lin 1 1meg 1meg
let c_a = mag(i(Va)) / (2 * pi * frequency)
let c_b = mag(i(Vb)) / (2 * pi * frequency)
let ratio_error_pct = real((c_a / c_b - 1) * 100)
print ratio_error_pct
.endc
.end
