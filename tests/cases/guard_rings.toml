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
