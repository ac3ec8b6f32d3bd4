transfer from VREF to VOUT of ldo at 100 kHz, 10 uA load

Vin vin 0 {vdd}
Vref vref 0 dc 1.2 ac 1
Ven en vin 0
Vfast fast 0 0
Iload vout 0 10u
Xdut vin 0 vout vout vref en fast ldo

.nodeset v(vout)=1.2 v(xdut.vf)=1.2 v(xdut.x)=1.21 v(xdut.gate)=1.6 v(xdut.cm)=1.6
.nodeset v(xdut.p1)=2.56 v(xdut.p2)=2.56 v(xdut.o1)=1.77 v(xdut.vcp)=1.79 v(xdut.pb)=1.76
.nodeset v(xdut.su)=1.76 v(xdut.nb1)=1.86 v(xdut.fsb)=2.7 v(xdut.enb)=0 v(xdut.tf)=0 v(xdut.bte)=0
.nodeset v(xdut.d1)=1.03 v(xdut.d2)=1.03 v(xdut.cx)=1.03 v(xdut.tail)=0.29
.nodeset v(xdut.nb)=0.87 v(xdut.vc1)=0.87 v(xdut.vc)=1.96 v(xdut.bt)=0.4

.control
option reltol=1e-5
ac dec 20 1k 1meg
let gain_db = db(v(vout))
meas ac vref_gain_db_100k find gain_db at=100k
print vref_gain_db_100k
.endc
.end
