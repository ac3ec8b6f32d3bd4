* stand-in for ldo, for the duty bench tests: VOUT is VREF plus three shapes in each period k. A 200 ns triangle of
* height upK peaks in the middle of the falling edge, a 10 us triangle of depth downK lies 400 us into the gap, and a
* dip of depth dip lasts from the start of the rising edge to 5 us before the falling edge. It reads the bench's own
* t_first, period, edge and width.
.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET
.param up1=0 up2=0 up3=0 down1=0 down2=0 down3=0 dip=0
.param s1={t_first} s2={t_first + period} s3={t_first + 2 * period}
.param f1={s1 + edge + width} f2={s2 + edge + width} f3={s3 + edge + width}
Vshape N VREF pwl(0 0
+ {s1} 0 {s1 + edge} {-dip} {f1 - 10u} {-dip} {f1 - 5u} 0 {f1 + 400n} 0 {f1 + 500n} {up1} {f1 + 600n} 0
+ {f1 + 400u} 0 {f1 + 405u} {-down1} {f1 + 410u} 0
+ {s2} 0 {s2 + edge} {-dip} {f2 - 10u} {-dip} {f2 - 5u} 0 {f2 + 400n} 0 {f2 + 500n} {up2} {f2 + 600n} 0
+ {f2 + 400u} 0 {f2 + 405u} {-down2} {f2 + 410u} 0
+ {s3} 0 {s3 + edge} {-dip} {f3 - 10u} {-dip} {f3 - 5u} 0 {f3 + 400n} 0 {f3 + 500n} {up3} {f3 + 600n} 0
+ {f3 + 400u} 0 {f3 + 405u} {-down3} {f3 + 410u} 0)
Eout VOUT VSS N VSS 1
.ends ldo
