* low-noise 1.2 V regulator: filtered reference, fast-set pre-charge, NMOS-input amplifier, C_C into the output cascode,
* C_R into the load cascode
* no script writes this file: each R_F segment and each pass unit is an instance line of its own, edited in place

.subckt ldo VIN VSS VOUT FB VREF EN FAST_SET

* enable and fast-set inverters; the circuit runs from ENI, which is EN held low until VIN is good
XMie1 ENX EN VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMie2 ENX EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMna1 ENB EN VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMna2 ENB UG VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMna3 ENB EN NA VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMna4 NA UG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMii1 ENI ENB VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMii2 ENI ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMif1 FSB FAST_SET VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMif2 FSB FAST_SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* VIN-good lockout. The divider current through XMud is mirrored into N1 and compared with XMuc, which is long
* enough to sit near its zero-temperature-coefficient point at the threshold. XMuh shorts R_H while VIN is low, so
* VIN must fall further than it rose before N1 returns high. C_U holds N1 at VIN while VIN ramps.
XMud UT UT VIN VIN sg13_hv_pmos w=4u l=2u ng=1
XMus UT ENX US VIN sg13_hv_pmos w=1u l=0.45u ng=1
XRu1 US RU1 VSS rhigh w=0.5u l=100u b=0
XRu2 RU1 RU2 VSS rhigh w=0.5u l=100u b=0
XRu3 RU2 RU3 VSS rhigh w=0.5u l=100u b=0
XRu4 RU3 RU4 VSS rhigh w=0.5u l=100u b=0
XRu5 RU4 RU5 VSS rhigh w=0.5u l=100u b=0
XRu6 RU5 RU6 VSS rhigh w=0.5u l=100u b=0
XRu7 RU6 RU7 VSS rhigh w=0.5u l=100u b=0
XRu8 RU7 RU8 VSS rhigh w=0.5u l=100u b=0
XRu9 RU8 DIV VSS rhigh w=0.5u l=100u b=0
XRd1 DIV RD1 VSS rhigh w=0.5u l=100u b=0
XRd2 RD1 RD2 VSS rhigh w=0.5u l=100u b=0
XRd3 RD2 RD3 VSS rhigh w=0.5u l=100u b=0
XRd4 RD3 RD4 VSS rhigh w=0.5u l=100u b=0
XRd5 RD4 RD5 VSS rhigh w=0.5u l=100u b=0
XRd6 RD5 RD6 VSS rhigh w=0.5u l=100u b=0
XRd7 RD6 RD7 VSS rhigh w=0.5u l=100u b=0
XRd8 RD7 RD8 VSS rhigh w=0.5u l=100u b=0
XRd9 RD8 RD9 VSS rhigh w=0.5u l=100u b=0
XRd10 RD9 RD10 VSS rhigh w=0.5u l=100u b=0
XRd11 RD10 RD11 VSS rhigh w=0.5u l=100u b=0
XRd12 RD11 RD12 VSS rhigh w=0.5u l=100u b=0
XRd13 RD12 RD13 VSS rhigh w=0.5u l=100u b=0
XRd14 RD13 RD14 VSS rhigh w=0.5u l=100u b=0
XRd15 RD14 RD15 VSS rhigh w=0.5u l=100u b=0
XRd16 RD15 RD16 VSS rhigh w=0.5u l=100u b=0
XRd17 RD16 RD17 VSS rhigh w=0.5u l=100u b=0
XRd18 RD17 RD18 VSS rhigh w=0.5u l=100u b=0
XRd19 RD18 RD19 VSS rhigh w=0.5u l=100u b=0
XRd20 RD19 UH VSS rhigh w=0.5u l=100u b=0
XRh1 UH RH1 VSS rhigh w=0.5u l=100u b=0
XRh2 RH1 RH2 VSS rhigh w=0.5u l=100u b=0
XRh3 RH2 RH3 VSS rhigh w=0.5u l=100u b=0
XRh4 RH3 VSS VSS rhigh w=0.5u l=100u b=0
XMuh UH N1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMuc1 N1 DIV UC1 VSS sg13_hv_nmos w=1u l=10u ng=1
XMuc2 UC1 DIV UC2 VSS sg13_hv_nmos w=1u l=10u ng=1
XMuc3 UC2 DIV UC3 VSS sg13_hv_nmos w=1u l=10u ng=1
XMuc4 UC3 DIV VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMul N1 UT VIN VIN sg13_hv_pmos w=4u l=2u ng=1
XMup N1 EN VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XCu N1 VIN cap_cmim w=10u l=10u
XMug1 UG N1 VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMug2 UG N1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* reference filter, R_F shorted by a transmission gate while FAST_SET is asserted
XRf1 VREF RF1 VSS rhigh w=0.5u l=149u b=0
XRf2 RF1 RF2 VSS rhigh w=0.5u l=149u b=0
XRf3 RF2 RF3 VSS rhigh w=0.5u l=149u b=0
XRf4 RF3 RF4 VSS rhigh w=0.5u l=149u b=0
XRf5 RF4 RF5 VSS rhigh w=0.5u l=149u b=0
XRf6 RF5 RF6 VSS rhigh w=0.5u l=149u b=0
XRf7 RF6 RF7 VSS rhigh w=0.5u l=149u b=0
XRf8 RF7 RF8 VSS rhigh w=0.5u l=149u b=0
XRf9 RF8 RF9 VSS rhigh w=0.5u l=149u b=0
XRf10 RF9 RF10 VSS rhigh w=0.5u l=149u b=0
XRf11 RF10 RF11 VSS rhigh w=0.5u l=149u b=0
XRf12 RF11 RF12 VSS rhigh w=0.5u l=149u b=0
XRf13 RF12 RF13 VSS rhigh w=0.5u l=149u b=0
XRf14 RF13 RF14 VSS rhigh w=0.5u l=149u b=0
XRf15 RF14 RF15 VSS rhigh w=0.5u l=149u b=0
XRf16 RF15 RF16 VSS rhigh w=0.5u l=149u b=0
XRf17 RF16 RF17 VSS rhigh w=0.5u l=149u b=0
XRf18 RF17 RF18 VSS rhigh w=0.5u l=149u b=0
XRf19 RF18 RF19 VSS rhigh w=0.5u l=149u b=0
XRf20 RF19 RF20 VSS rhigh w=0.5u l=149u b=0
XRf21 RF20 RF21 VSS rhigh w=0.5u l=149u b=0
XRf22 RF21 RF22 VSS rhigh w=0.5u l=149u b=0
XRf23 RF22 RF23 VSS rhigh w=0.5u l=149u b=0
XRf24 RF23 RF24 VSS rhigh w=0.5u l=149u b=0
XRf25 RF24 RF25 VSS rhigh w=0.5u l=149u b=0
XRf26 RF25 RF26 VSS rhigh w=0.5u l=149u b=0
XRf27 RF26 RF27 VSS rhigh w=0.5u l=149u b=0
XRf28 RF27 RF28 VSS rhigh w=0.5u l=149u b=0
XRf29 RF28 RF29 VSS rhigh w=0.5u l=149u b=0
XRf30 RF29 VF VSS rhigh w=0.5u l=149u b=0
XCf1 VF VSS cap_cmim w=64.5u l=64.5u
XCf2 VF VSS cap_cmim w=64.5u l=64.5u
XCf3 VF VSS cap_cmim w=64.5u l=64.5u
XCf4 VF VSS cap_cmim w=64.5u l=64.5u
XMfs1 VREF FAST_SET VF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMfs2 VREF FSB VF VIN sg13_hv_pmos w=1u l=0.45u ng=1

* master current: VREF across R_B, forced by a small amplifier
XRb1 X RB1 VSS rhigh w=0.5u l=116u b=0
XRb2 RB1 RB2 VSS rhigh w=0.5u l=116u b=0
XRb3 RB2 RB3 VSS rhigh w=0.5u l=116u b=0
XRb4 RB3 VSS VSS rhigh w=0.5u l=116u b=0
XMp1 X PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
XMb1 NB1 X BT VSS sg13_hv_nmos w=1u l=2u ng=1
XMb2 PB VF BT VSS sg13_hv_nmos w=1u l=2u ng=1
XMb3 NB1 NB1 VIN VIN sg13_hv_pmos w=2.6u l=5u ng=1
XMb4 PB NB1 VIN VIN sg13_hv_pmos w=2.6u l=5u ng=1
XRbt1 BT RBT1 VSS rhigh w=0.5u l=96u b=0
XRbt2 RBT1 RBT2 VSS rhigh w=0.5u l=96u b=0
XRbt3 RBT2 RBT3 VSS rhigh w=0.5u l=96u b=0
XRbt4 RBT3 BTE VSS rhigh w=0.5u l=96u b=0
XMbe BTE ENI VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMbo PB ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMbp BTE ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMbn NB1 ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1

* start-up: pulls PB down while X sits below VREF, off once the loop holds X at VREF and while EN is low
XMsu SU VREF X VSS sg13_hv_nmos w=4u l=1u ng=1
XMse PB ENI SU VSS sg13_hv_nmos w=1u l=0.45u ng=1

* C_B makes PB the dominant pole of the bias loop, which rings at ss, -40 C without it
XCb PB VIN cap_cmim w=58u l=58u
XCk PB ENB cap_cmim w=40u l=40u

* NMOS bias line and cascode gate
XMp2 NB PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
XMnb NB NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMno NB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp3 VC PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
XMv1 VC VC VC1 VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMv2 VC1 VC1 VV VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMv3 VV ENI VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMvp VC ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XCv VC VSS cap_cmim w=51.5u l=51.5u

* error amplifier: FB on the diode side, the filtered reference on the output side
XMa1 D1 FB TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMa2 D1 FB TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMa3 D1 FB TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMa4 D1 FB TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMa5 D2 VF TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMa6 D2 VF TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMa7 D2 VF TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMa8 D2 VF TAIL VSS sg13_hv_nmos w=2.84u l=5u ng=2
XMc1 O1 VC D1 VSS sg13_hv_nmos w=55.02u l=2u ng=6
XMc2 GATE VC D2 VSS sg13_hv_nmos w=55.02u l=2u ng=6
XMl1 P1 O1 VIN VIN sg13_hv_pmos w=28.9u l=5u ng=5
XMpc1 O1 VCP P1 P1 sg13_hv_pmos w=10u l=0.5u ng=2
XMl2 P2 O1 VIN VIN sg13_hv_pmos w=28.9u l=5u ng=5
XMpc2 GATE VCP P2 P2 sg13_hv_pmos w=10u l=0.5u ng=2
XMlo O1 ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMdo D2 ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1

* load cascode gate, one master unit through a PMOS diode. C_P is kept small, so that VCP follows NB at power-up;
* a load cascode held off while the tail starts turns into an overshoot of VOUT.
XMpd VCP VCP VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMpp VCP ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMps VCP NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XCp VCP VIN cap_cmim w=10u l=10u

* tail: twelve master units, fifteen more while FAST_SET is asserted
XMt1 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt2 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt3 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt4 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt5 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt6 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt7 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt8 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt9 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt10 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt11 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMt12 TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMtf TAIL FAST_SET TF VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMf1 TF NB VSS VSS sg13_hv_nmos w=39u l=10u ng=4

* C_C from VOUT into the output cascode source, C_M and R_M from VOUT to the pass gate. A cap_cmim names its top
* plate first, and the Metal5 bottom plates of C_C, C_M, C_R and C_X sit on VOUT and VIN, away from D2, CM, P2 and CX.
XCc1 D2 VOUT cap_cmim w=29u l=29u
XCc2 D2 VOUT cap_cmim w=29u l=29u
XCc3 D2 VOUT cap_cmim w=29u l=29u
XCc4 D2 VOUT cap_cmim w=29u l=29u
XCm CM VOUT cap_cmim w=12u l=12u
XRm1 CM RM1 VSS rhigh w=0.5u l=15.5u b=0
XRm2 RM1 GATE VSS rhigh w=0.5u l=15.5u b=0

* C_R from VOUT into the load cascode source pulls the gate up on a release
XCr1 P2 VOUT cap_cmim w=29u l=29u
XCr2 P2 VOUT cap_cmim w=29u l=29u
XCr3 P2 VOUT cap_cmim w=29u l=29u
XCr4 P2 VOUT cap_cmim w=29u l=29u

* P2 follows VIN, so C_R carries VIN ripple into the pass gate. C_X feeds an equal ripple current into D2, which
* moves the gate the other way, and R_X keeps C_X from loading D2 within the 100 ns of a load step.
XCx1 CX VIN cap_cmim w=29u l=29u
XCx2 CX VIN cap_cmim w=29u l=29u
XCx3 CX VIN cap_cmim w=29u l=29u
XCx4 CX VIN cap_cmim w=29u l=29u
XRx1 CX RX1 VSS rhigh w=0.5u l=4u b=0
XRx2 RX1 D2 VSS rhigh w=0.5u l=4u b=0

* pass device, held off while EN is low, when VOUT is also pulled to VSS
XMpass1 VOUT GATE VIN VIN sg13_hv_pmos w=30u l=0.45u ng=3
XMpass2 VOUT GATE VIN VIN sg13_hv_pmos w=30u l=0.45u ng=3
XMpass3 VOUT GATE VIN VIN sg13_hv_pmos w=30u l=0.45u ng=3
XMpass4 VOUT GATE VIN VIN sg13_hv_pmos w=30u l=0.45u ng=3
XMpass5 VOUT GATE VIN VIN sg13_hv_pmos w=30u l=0.45u ng=3
XMoff GATE ENI VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
XMvo VOUT ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* minimum load, four master units
XMm1 VOUT NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMm2 VOUT NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMm3 VOUT NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1
XMm4 VOUT NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1

* output capacitor, 16 units of 6.25 pF
XCo1 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo2 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo3 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo4 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo5 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo6 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo7 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo8 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo9 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo10 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo11 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo12 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo13 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo14 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo15 VOUT VSS cap_cmim w=64.5u l=64.5u
XCo16 VOUT VSS cap_cmim w=64.5u l=64.5u
.ends ldo
