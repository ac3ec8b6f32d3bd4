string ratio of res_string_large

* every inner tap is printed under the one figure name, so each tap is judged
Vtop t8 0 1.2
Xdut 0 t1 t2 t3 t4 t5 t6 t7 t8 0 res_string_large

.control
op
let top = v(t8)
let ratio_error_pct = (v(t1) / top / 0.125 - 1) * 100
print ratio_error_pct
let ratio_error_pct = (v(t2) / top / 0.25 - 1) * 100
print ratio_error_pct
let ratio_error_pct = (v(t3) / top / 0.375 - 1) * 100
print ratio_error_pct
let ratio_error_pct = (v(t4) / top / 0.5 - 1) * 100
print ratio_error_pct
let ratio_error_pct = (v(t5) / top / 0.625 - 1) * 100
print ratio_error_pct
let ratio_error_pct = (v(t6) / top / 0.75 - 1) * 100
print ratio_error_pct
let ratio_error_pct = (v(t7) / top / 0.875 - 1) * 100
print ratio_error_pct
.endc
.end
