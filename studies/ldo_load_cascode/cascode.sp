room across the output-side PMOS load and its cascode of ldo at rest

* vsd_cascode_v is across XMpc2 (P2 to GATE), vsd_load_v across XMl2 (VIN to P2), vsg_pass_v the pass device's VSG
.param iload=10u

Vin vin 0 {vdd}
Vref vref 0 1.2
Ven en vin 0
Vfast fast 0 0
Iload vout 0 {iload}
Xdut vin 0 vout vout vref en fast ldo

.nodeset v(vout)=1.2 v(xdut.vf)=1.2 v(xdut.x)=1.21 v(xdut.gate)=1.6 v(xdut.cm)=1.6
.nodeset v(xdut.p1)=2.56 v(xdut.p2)=2.56 v(xdut.o1)=1.77 v(xdut.vcp)=1.79 v(xdut.pb)=1.76
.nodeset v(xdut.su)=1.76 v(xdut.nb1)=1.86 v(xdut.fsb)=2.7 v(xdut.enb)=0 v(xdut.tf)=0 v(xdut.bte)=0
.nodeset v(xdut.d1)=1.03 v(xdut.d2)=1.03 v(xdut.cx)=1.03 v(xdut.tail)=0.29
.nodeset v(xdut.nb)=0.87 v(xdut.vc1)=0.87 v(xdut.vc)=1.96 v(xdut.bt)=0.4

.control
option reltol=1e-5
op
let vsd_cascode_v = v(xdut.p2) - v(xdut.gate)
let vsd_load_v = v(vin) - v(xdut.p2)
let vsg_pass_v = v(vin) - v(xdut.gate)
print vsd_cascode_v vsd_load_v vsg_pass_v
.endc
.end
