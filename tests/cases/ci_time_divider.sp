divider for the ci_time tests

V1 top 0 2
R1 top mid 1k
R2 mid 0 1k

.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
