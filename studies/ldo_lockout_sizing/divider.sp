lockout divider current of ldo at a steady supply, EN tied to VIN

* a lone segment of the divider's size gives the kit's segment resistance at the same corner and temperature
Vin vin 0 {vdd}
Vref vref 0 1.2
Vfast fast 0 0
Rload vout 0 120k
Xdut vin 0 vout vout vref vin fast ldo
Vseg seg 0 1
Xseg seg 0 0 rhigh w=0.5u l=100u b=0

.control
set num_threads=1
op
let segment_ohm = 1 / (-i(vseg))
let divider_ua = (v(xdut.div) - v(xdut.uh)) / (20 * segment_ohm) * 1e6
let vsg_ud = v(vin) - v(xdut.ut)
print segment_ohm divider_ua vsg_ud
.endc
.end
