# tie rings that every cell must have: substrate (p+ rings around NMOS) and well (n+ rings in NWell around PMOS)

[diff_pair_small]
substrate = 1
well = 0

[diff_pair_large]
substrate = 1
well = 0

[mirror_small]
substrate = 1
well = 0

[mirror_large]
substrate = 1
well = 0

[cap_array_small]
substrate = 0
well = 0

[cap_array_large]
substrate = 0
well = 0

[res_string_small]
substrate = 1
well = 0

[res_string_large]
substrate = 1
well = 0

[guard_ring_small]
substrate = 1
well = 1

[guard_ring_large]
substrate = 1
well = 1

[power_switch]
substrate = 1
well = 0

[ldo]
substrate = 28
well = 13
