mirror ratio of mirror_large

* the output drain is held at the input drain voltage
.param iin=1.6u ratio=4

Vsup sup 0 {vdd}
Iin sup in {iin}
Eout copy 0 in 0 1
Vout copy out 0

Xdut in out 0 0 mirror_large

* the drawn figures as node voltages, for the control block
Vdrawn drawn 0 {iin * ratio}

.control
op
let ratio_error_pct = (i(Vout) / v(drawn) - 1) * 100
print ratio_error_pct
.endc
.end
