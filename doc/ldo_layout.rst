LDO layout
==========

The regulator's top cell, ldo, is drawn by layout/ldo.py from the primitive generators and written to
build/gds/ldo.gds by ``make layout``. It is compared by LVS with cells/ldo.spice, which no script writes, so that
the layout code and the schematic are two independent descriptions. The schematic lists the same devices that the
layout draws (resistors in their segments, the pass device in its five units), so the comparison is one to one
before signoff merges parallel devices and series resistors.

.. figure:: ldo_layout.png

   The ldo cell as built, rendered by layout/render.py from build/gds/ldo.gds with the kit's layer colours. The
   output capacitor is the large array in the upper row, the Metal4 channel runs across the middle and the
   transistor arrays form the lower row.

Floorplan
---------

Every block is a cell of its own, drawn by a Legrid generator, and the top cell places them in two rows on either
side of one routing channel. The lower row holds the MOS arrays, each in its tie ring, with their tops aligned at the
channel. The upper row holds the capacitor arrays and the resistor strings, with their bottoms aligned at the
channel. The fast-set gate and the input pair sit under C_F and R_F, so that VF stays short, and the output stage
sits under C_C, C_R and the terminal of the output capacitor, so that GATE, D2 and P2 stay short and the pass device
lies close to C_OUT's terminal and the VOUT and VSS labels.

.. list-table:: Blocks from the left of each row
   :header-rows: 1

   * - Row
     - Blocks
   * - Lower
     - ldo_nfs, ldo_pfs, ldo_load, ldo_pcasc1, ldo_ncasc1, ldo_pair, ldo_ncasc2, ldo_pcasc2, ldo_pass, ldo_pswitch,
       ldo_pbias, ldo_pamp, ldo_pdiode, ldo_mirror, ldo_vc, ldo_fast, ldo_tail_switch, ldo_bias_pair, ldo_startup,
       ldo_nswitch, ldo_startup_enable
   * - Upper
     - ldo_cf, ldo_rf, ldo_cr, ldo_cx, ldo_rx, ldo_cc, ldo_cm, ldo_rm, ldo_cout, ldo_cb, ldo_cp, ldo_cv, ldo_rb,
       ldo_rbt

.. list-table:: Blocks and their generators
   :header-rows: 1

   * - Block
     - Generator and arrangement
   * - Input pair (XMa1 to XMa8)
     - MosArray, the diff_pair_large device set, common centroid in two rows (xABBAx over xBAABx)
   * - Master mirror outputs, tail, minimum load, VCP and VC1 units
     - MosArray ldo_mirror, nineteen 2.6/10 um units interleaved in two rows with dummies at both ends
   * - PMOS load (XMl1, XMl2)
     - MosArray ldo_load, ten 5.78/5 um units interdigitated as LRRLLRRLLR with dummies. The schematic keeps one
       device of five fingers for each, which LVS compares after merging the parallel units
   * - Bias mirror, bias amplifier load
     - MosArray, ratioed units side by side with dummies
   * - Cascodes, start-up, fast-set, enable and pull-down switches, bias pair
     - MosArray, one unit or one unit a row between dummies. A 1 um finger holds two Metal2 tracks, so the bias
       pair (XMb1, XMb2) is one unit a row and is not interdigitated. The fast-set gate has VREF on its source
       side, so its dummies are tied to VREF and put no leakage on VF
   * - Pass device (XMpass1 to XMpass5)
     - MosArray with strapped wiring, five 30/0.45 um units of three fingers in one NWell ring
   * - R_F, R_B, R_bt, R_M, R_X
     - ResString, equal rhigh segments with a shorted dummy at each end, in a substrate ring
   * - C_OUT, C_F, C_C, C_R, C_X, C_B, C_V, C_M, C_P
     - CapArray without dummies, cap_cmim units of at most 64.5 um on one Metal5 bottom plate

The capacitor arrays carry no dummy units. Only C_X and C_R form a pair (C_X cancels the VIN ripple that C_R carries
into the pass gate), and they are drawn side by side from the same units in the same orientation. Each array has one
TopMetal2 line over one column, which joins the rows of top plates and comes down to a Metal5 pad below the array.
C_OUT's line is 4 um wide over its first column, with 2 by 2 TopVia2 and 4 by 4 TopVia1 cuts in its pad. The Metal5
bottom plate, which faces the substrate, is on the low-impedance side of every capacitor: VSS for C_OUT, C_F and
C_V, VIN for C_B, C_P and C_X, and VOUT for C_C, C_R and C_M.

Routing
-------

The channel holds one horizontal Metal4 bus for each net that joins two or more blocks. Stubs run vertically from
each block terminal to its bus, on Metal3 from the lower row and on Metal5 from the upper row, so no stub can cross
a stub of the other row on the same layer. Every stub ends on its own bus in an array of as many cuts as the crossing
holds. A block's tie ring is reached by a stack of 2 by 2 cuts on the ring's side that faces the channel and a
0.8 um stub. Signal buses are 0.4 um wide at 0.8 um pitch. VIN, VSS and VOUT are 4 um wide with 1 um of space and
lie next to the upper row. VF, which sits behind R_F (8.6 MOhm, LDO schematic document, Filter corner (R4)), is the
lowest bus, with BT as its only neighbour.

Block labels are not written, so the flattened layout names every net once. The seven ports are labelled on Metal4
pin shapes in the top cell.

.. list-table:: Port labels
   :header-rows: 1

   * - Port
     - Place
   * - VOUT
     - on C_OUT's top-plate stub
   * - VSS
     - on C_OUT's bottom-plate stub
   * - VIN
     - on the pass device's source stub
   * - FB, VREF, EN, FAST_SET
     - at the left end of their buses

EN and FAST_SET are driven between VSS and VIN, and an EN high taken from a lower logic rail, such as 1.8 V,
leaves the regulator off (LDO schematic document, Circuit).

FB must be joined to VOUT at the VOUT label, as the benches do. With 2 mA shared equally by the fifteen pass
fingers, the extracted wiring of VOUT puts the pass drains 8.69 mV above the label on average (4.35 Ohm) and
8.90 mV at most, which is also the largest drop at any point of VOUT. A connection elsewhere on VOUT would therefore
move the regulated point by up to 8.9 mV at 2 mA. These figures come from ``signoff extract signoff/ldo.toml ldo``
followed by ``python3 studies/ldo_layout/vout_path.py build/extracted/ldo.spice`` on commit 63c27ca, which solves
the DC drop over the extracted wire resistances of VOUT alone.

Supply wiring
-------------

The kit gives maximum current densities at 105 C only (SG13G2 Process Specification, section 2.15). At 125 C the
layout takes half of them, which is Black's law with an activation energy of 0.9 eV and a current exponent of 2.
The figures used are therefore 1 mA/um of Metal2 to Metal5 wider than 0.3 um, 0.18 mA for Metal1 of 0.16 to 0.36 um,
0.2 mA for a Via1 to Via4 cut and 0.7 mA for a TopVia1 cut.

.. list-table:: The 2 mA path at 125 C
   :header-rows: 1

   * - Piece
     - Drawn
     - Carries up to
   * - VIN and VOUT buses, Metal4
     - 4 um
     - 4 mA
   * - Pass source and drain columns, Metal3
     - 4 um
     - 4 mA
   * - Pass source and drain straps, Metal2
     - 4.6 um
     - 4.6 mA
   * - Column to bus, Via3
     - 64 cuts
     - 12.8 mA
   * - Strap to column, Via2
     - 72 cuts
     - 14.4 mA
   * - Strip to strap, Via1
     - 9 cuts on each strip
     - 1.8 mA a strip
   * - Pass strips, Metal1 (0.16 um, from the PCell)
     - 10 um long
     - 0.18 mA

Each middle strip of a pass unit collects two fingers, 0.27 mA at 2 mA, and its vias cover the half of the strip on
its own strap, so the current along the strip is at most half of that, 0.13 mA. VSS carries only the quiescent
current inside the block, because the load returns through the VSS port, and its bus is drawn 4 um wide all the same.
The wide buses are 1 um from their neighbours, well above the 0.24 um of the kit's wide-metal rule (Mn.e), which the
own wide-metal check measures.

Area
----

layout/render.py prints every block's size and the MIM area that it holds. The figures below are from
``make layout`` on commit 0176552 and ``klayout -zz -rd gds=build/gds/ldo.gds -rd cell=ldo -rd png=doc/ldo_layout.png
-rd width=1600 -rd height=420 -r layout/render.py`` (with KLAYOUT_PATH and KLAYOUT_PYTHONPATH as the Makefile sets
them).

.. list-table:: Where the area goes
   :header-rows: 1

   * - Part
     - um2
     - Share
   * - Output capacitor, 16 units of 6.25 pF (ldo_cout)
     - 73,175
     - 28 %
   * - Other capacitor arrays
     - 37,528
     - 15 %
   * - Resistor strings
     - 14,453
     - 6 %
   * - MOS arrays
     - 10,897
     - 4 %
   * - Routing channel, 29 buses and its margins (1145 by 40.2 um)
     - 46,029
     - 18 %
   * - Unused space in the rows
     - 75,197
     - 29 %
   * - Bounding box, 1145.0 by 224.7 um
     - 257,279
     -

The stretch row for area asks for 80,000 um2, which no floorplan of these capacitors can meet: the MIM of the
capacitors alone is 99,557 um2, of which C_OUT is 66,564 um2. Most of the unused space lies above the lower row,
whose blocks are 6 to 28 um high, and above the short capacitors of the upper row, whose height is set by R_F
(156 um). The plan places devices, R_F and wiring under the MIM where the rules allow. This layout does not, so the
block is about 2.6 times the MIM area. Placing the lower row under the capacitors would remove most of its band
and the channel's margins, and would still leave the block above 0.08 mm2 unless C_OUT is made smaller.

Checks
------

The results below are from ``make check`` and ``signoff run signoff/ldo.toml --only drc,lvs`` on commit 7b43960,
whose layout is that of commit 6bb74d7.

.. list-table:: Checks of the ldo cell
   :header-rows: 1

   * - Check
     - Result
   * - Kit DRC deck (signoff drc), density and antenna rules aside
     - 0 errors
   * - LVS against cells/ldo.spice (signoff lvs)
     - 140 devices and 7 ports match
   * - Guard rings (own check, ring table entry ldo)
     - 17 substrate rings and 9 well rings, every NMOS and PMOS gate inside one
   * - LU.b (own check)
     - worst distance 6.33 um against 20 um
   * - Wide-metal spacing (own check)
     - no space under the rule on Metal1 to Metal5 or TopMetal2

Density rules are run by signoff only on cells marked density = true, which a block that is placed in a chip is
not, and antenna rules are not run. The ring table gives ldo 17 substrate rings (12 NMOS arrays and 5 resistor
strings) and 9 well rings (the PMOS arrays).

Rows after extraction
---------------------

Every row of the specification is measured on the netlist that Magic extracts with wire resistance and capacitance
(parasitics = "rc"). The figures below are from ``signoff run signoff/ldo.toml -j 5`` on commit b18fff5, with the
VIN-good lockout, the parked nodes and the start-up kick. The schematic column is from the run on commit f35d0ab in
the LDO schematic document, before those changes.

.. list-table:: Rows on the extracted netlist and on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, commit b18fff5
     - Schematic, commit f35d0ab
   * - vout
     - 1.164 to 1.236 V
     - 1.1997 to 1.2053 V
     - 1.1996 to 1.2050 V
   * - vout_mismatch (40 samples)
     - 1.164 to 1.236 V
     - 1.1965 to 1.2035 V
     - 1.1972 to 1.2037 V
   * - quiescent
     - at most 30 uA
     - 28.11 uA
     - 27.18 uA
   * - noise at 100 kHz
     - at most 100 nV/rtHz
     - 56.6 nV/rtHz
     - 56.6 nV/rtHz
   * - settling
     - at most 50 us
     - 20.6 us
     - 32.9 us
   * - filter_corner
     - at most 1000 Hz
     - 270 to 801 Hz
     - 272 to 809 Hz
   * - fast_corner (own row)
     - at least 100 kHz
     - 0.84 to 4.46 MHz (see below)
     - 0.86 to 4.91 MHz (see below)
   * - phase_margin
     - at least 45 deg
     - 71.9 deg
     - 72.8 deg
   * - load_step
     - at most 100 mV
     - 92.9 mV
     - 83.3 mV
   * - duty_low
     - at least 1.164 V
     - 1.1997 V
     - 1.1996 V
   * - duty_high
     - at most 1.236 V
     - 1.2308 V
     - 1.2267 V
   * - vout_peak (own row)
     - at most 1.32 V
     - 1.213 V
     - 1.287 V
   * - powerup_peak (own row)
     - at most 1.32 V
     - 1.233 V (see below)
     - not run
   * - off_current (own row)
     - at most 100 nA
     - 17.7 nA
     - not run
   * - psrr_held (own row)
     - at least 30 dB
     - 33.1 dB
     - 37.5 dB
   * - zout (own row)
     - at most 300 Ohm
     - 221.9 Ohm
     - not run
   * - line_step (own row)
     - at most 36 mV
     - 16.1 mV
     - not run
   * - step_ripple (own row)
     - at most 5 mV
     - 1.1 uV
     - 0.52 uV
   * - headroom_top (own row)
     - at least 0.59 V
     - 0.331 V, missed
     - 0.331 V, missed
   * - headroom_bottom (own row)
     - at least 0.27 V
     - 0.355 V
     - 0.362 V
   * - headroom_pair (own row)
     - at least 0.40 V
     - 0.705 V
     - 0.704 V

The stretch rows on the extracted netlist were: zero-load phase margin 57.6 deg, psrr 33.1 dB, speedup 44.7, noise
budget 56.6 nV/rtHz, all met, and area 306,690 um2, missed. The supply rejection fell from 37.5 to 33.1 dB with the
lockout's commits. C_K costs most of it: it ties PB to ENB, which sits at VSS while the regulator runs, against C_B,
which ties PB to VIN, so PB no longer follows all of the VIN ripple. On the schematic at ss, -40 C, 2.7 V, 2 mA the
psrr bench reads 33.5 dB with C_K and 36.4 dB on a copy without it (``signoff sim signoff/ldo.toml psrr
--schematic`` on commit ceb3459, the copy not kept). duty_high keeps 5.2 mV to its limit, the least margin of
any row that is met. headroom_top is missed as on the schematic and keeps its pending row (design review, Table 8,
D4).

The own row powerup_peak holds VOUT to the vout_peak limit while VIN rises from 0 to the corner's supply in 1 us,
10 us and 1 ms with EN tied to VIN, FAST_SET pulsed for 20 us after the ramp or held low. With the lockout, VOUT
stays at VSS until VIN passes 2.02 to 2.24 V. In the sign-off run on commit b18fff5 five of the six points gave
1.2039 to 1.2326 V, and the run at tt, -40 C stopped on a timestep too small in its 1 ms ramp, where the lockout
releases. The same six decks run again in ngspice with reltol 1e-5 all passed, 1.2039 to 1.2328 V, and the
configuration now sets reltol 1e-5 for the runs that do not set their own. Such stops happen where the lockout's
comparator crosses its threshold slowly. On copies of the decks, about one run in thirty stopped, under every
setting tried (reltol 1e-4 and 1e-5, itl4, gear, a capacitor on UG, the hysteresis device gated from ENB); the cause
was not found. Magic numbers the extracted nets differently from one extraction to the next, so a run that passed
once does not prove that it passes again. In a clean-clone ``.ci/run`` on commit ceb3459 the settle bench stopped in
the same way at ff, -40 C, 2.7 V, 2.3 us after EN rose, where the lockout releases, although the two sign-off runs
before it had passed every settle run. The release therefore stands as an open numerical hazard of the lockout.
studies/ldo_release_hazard counts the stops in 24 runs a case. They need the regulator held off while the comparator
turns, or a fast start of the regulator itself (an EN step at VIN = 2.06 V stopped too), and none of the solver
settings, model switches or circuit edits tried there removed them. The pulsed cold start of the settle bench at ff,
-40 C, 2.7 V on the extracted netlist, with EN's rise moved in 72 steps of 37 ns, stopped in 2 runs under KLU (one of
them the unmoved run that had stopped in CI) and in 1 under the default solver, so the benches stay on KLU and the
stops remain an open hazard for CI. The
settling from VIN reaching 2.7 V on the 10 us ramp with FAST_SET pulsed is 20.5 to 23.0 us.

The own row off_current holds the current drawn from VIN with EN low to 100 nA, read as the mean over 10 us ending
2 ms after EN falls, without load: 0.086 to 17.7 nA, the highest at ff, 125 C.

The own row psrr_held gives the specification's supply-rejection figure and limit (at least 30 dB at 100 kHz) a
binding row, because the specification marks its psrr row as a stretch row and a fault that hurts only the supply
rejection would otherwise fail no row.

The own row fast_corner holds the -3 dB corner of VF against VREF with FAST_SET high, where the transmission gate
shorts R_F, to at least 100 kHz: the pre-charge must bring C_F to within 1 percent of VREF in half the 20 us window.
``signoff sim signoff/ldo.toml filter`` on the working tree that followed commit 1481b47 gave 0.84 to 4.46 MHz on
the extracted netlist, the lowest at ss, 125 C, 2.7 V, and 0.86 to 4.91 MHz with ``--schematic``. The figure is
read 3 dB down on a first-order response, 0.24 percent below its 3.01 dB corner, which tests/test_fast_corner.py
checks on a stand-in of known resistance and capacitance.

The own row zout holds the highest output impedance from 1 kHz to 100 MHz to 300 Ohm at 200 uA and 2 mA: 129.4 to
221.9 Ohm, the highest at ss, -40 C, 200 uA.

The own row line_step holds VOUT within 36 mV of 1.2 V while VIN steps from 3.3 to 3.0 V and back with 1 us edges,
at 10 uA and 2 mA: 4.96 to 16.07 mV, the highest at ss, -40 C, 10 uA. The row carries a reason, because its bench
steps VIN between the row's own levels at every corner.

Every bench that starts from an operating point fails a run whose operating point needs ngspice's transient
fallback or leaves VOUT out of range (LDO schematic document, Operating points). No such run was voided in the
sign-off run on commit b18fff5. The settle bench reads t90_us 3.8 to 14.0 us and fast_margin_us 6.0 to 16.2 us, so
VOUT reaches 90 percent before FAST_SET falls at every point. The filter bench reads VOUT/VREF at 100 kHz of -41.6 to
-49.1 dB against VF/VREF of -42.2 to -53.1 dB.

Extraction costs the load step most. The first version of this layout had C_OUT at the left of the upper row and
the pass device at the left of the lower row, far from C_C, C_R and R_M, so GATE, D2 and P2 ran about 700 um along
the channel, and it missed the row. ``studies/ldo_layout/run.sh`` on commit f4a4878 separates the causes with the
step bench on the extracted netlist of patched copies (worst of 18 points, at ss, 125 C, 2.7 V). The same script on
a checkout whose layout, benches and schematic are those of commit 6bb74d7 gives the same figures to 0.1 mV:

.. list-table:: Load step against the floorplan
   :header-rows: 1

   * - Layout
     - load_step
   * - As committed
     - 92.7 mV
   * - C_OUT's terminal as first drawn (2 um line, single cuts, 1 um stub, labels at the bus ends)
     - 94.5 mV
   * - Blocks in the first order
     - 116.1 mV
   * - Both, as first drawn
     - 114.9 mV

The order of the blocks, and with it the length of the pass gate's and the boost's nets, decides the row. The
output capacitor's terminal adds less than 2 mV. The study side_load draws the PMOS load as the two side-by-side
devices that the interdigitated units replaced (finding L7 of the design review).

Crossings
---------

The specification's corners pair slow MOS with wcs passives and fast MOS with bcs passives. The crossings that they
leave out are run once outside CI with the regulator's shortest bench, headroom (18 runs in 18.0 CPU s, CI time
document, section Runs): sf and fs with typical passives at -40 and 125 C, ss with bcs passives at -40 C and ff with
wcs passives at 125 C, each at the three loads of the headroom rows. The bench sweeps VIN from 2.7 to 3.6 V itself,
so the corner's supply (2.7 V) sets only its starting point. The crossings are from ``studies/crossings/run.sh ldo``
on the working tree that followed commit 77601b7, whose layout, with the lockout, is that of commit 6e2c61d, and the
specification's corners from ``signoff sim signoff/ldo.toml headroom`` on commit 3e263b0. The first run, on commit
a96e6f9 before the lockout, gave the same figures within 1 mV.

.. list-table:: Headroom rows at the crossings, least over the three loads (greatest for headroom_vout_high)
   :header-rows: 1

   * - Corner
     - headroom_top
     - headroom_bottom
     - headroom_pair
     - headroom_vout_low
     - headroom_vout_high
   * - Limit
     - at least 0.59 V
     - at least 0.27 V
     - at least 0.40 V
     - at least 1.164 V
     - at most 1.236 V
   * - tt, ss and ff at -40 and 125 C
     - 0.331 V, missed
     - 0.356 V
     - 0.705 V
     - 1.1997 V
     - 1.2052 V
   * - sf, -40 C
     - 0.564 V, missed
     - 0.461 V
     - 0.771 V
     - 1.1999 V
     - 1.2002 V
   * - sf, 125 C
     - 0.345 V, missed
     - 0.441 V
     - 0.791 V
     - 1.1998 V
     - 1.2025 V
   * - fs, -40 C
     - 0.627 V
     - 0.438 V
     - 0.673 V
     - 1.1999 V
     - 1.2002 V
   * - fs, 125 C
     - 0.406 V, missed
     - 0.421 V
     - 0.690 V
     - 1.1997 V
     - 1.2016 V
   * - ss, bcs, -40 C
     - 0.668 V
     - 0.255 V, missed
     - 0.902 V
     - 1.1998 V
     - 1.2003 V
   * - ff, wcs, 125 C
     - 0.302 V, missed
     - 0.631 V
     - 0.553 V
     - 1.1998 V
     - 1.2029 V

Two rows are missed. headroom_bottom falls to 0.255 V at ss with bcs passives, -40 C and 2 mA, against 0.357 V at
the same point with the specification's wcs passives. The schematic gives 0.261 V at the crossing (``signoff sim
studies/crossings/ldo.toml headroom --corner ss_cold --at temp=-40 --schematic`` on commit a96e6f9), so the loss
lies in the circuit and not in the wiring. headroom_top, missed at the specification's corners and pending, is
missed at four of the six crossings, and ff with wcs passives at 125 C and zero load gives 0.302 V, 29 mV below its
least value at the specification's corners. VOUT stays within 1.1997 to 1.2029 V over the sweep at every crossing.
The study exits 1 on these misses, and both are listed under legrid:miss:ldo_crossings. No mend of headroom_bottom
at the cold ss crossing, 15 mV short, has been tried yet.

Faults
------

Each fault is a patch under tests/faults, written by scripts/fault_patches.py, that signoff applies to a copy of the
project before it rebuilds the layout. The figures are from ``signoff run signoff/ldo.toml`` on commit 1220af0,
except those of rm_open and cx_open. For these two the patch was applied to a copy of commit 23cb135, ``make layout``
was run there, and the figure is that of ``signoff sim signoff/ldo.toml zout`` and ``signoff sim signoff/ldo.toml
psrr --at temp=-40,27,125 --at vdd=2.7,3.6 --at iload=10u,2m`` in the copy, on the extracted netlist.

.. list-table:: Faults on the layout
   :header-rows: 1

   * - Fault
     - Planted in
     - Caught by
   * - comp_cap_quarter
     - C_C and C_R at one unit of four, in the generator and the schematic
     - phase_margin, 25.6 deg (ff, 125 C, 2.7 V, 10 uA)
   * - mirror_doubled
     - a second unit on the NB and VC outputs of the master mirror, in both
     - quiescent, 47.6 uA (ff, 125 C, 3.6 V)
   * - fast_set_open
     - the gates of the fast-set transmission gate tied to their off levels (VSS and VIN), in both
     - fast_corner, 270 to 800 Hz at every point, the corner of R_F and C_F (see below)
   * - tail_halved
     - six of the twelve tail units drawn as dummies, in both
     - load_step, 122.6 mV (ss, 125 C, 2.7 V)
   * - cascode_gate_vin
     - the gates of both amplifier cascodes (XMc1 on the diode side, XMc2 on the output side) on VIN, in both
     - headroom_bottom, 3.4 mV (ss, -40 C, 2 mA)
   * - rm_open
     - C_M and R_M left out, in both
     - zout, 416.4 Ohm (ss, -40 C, 200 uA), 9 of 12 points over 300 Ohm
   * - cx_open
     - C_X and R_X left out, in both
     - psrr_held, 19.7 dB (ss, -40 C, 2.7 V, 2 mA), every one of 36 points under 30 dB
   * - guard_ring_deleted
     - the input pair's substrate ring left out by the generator, its label kept
     - the own guard-ring check, 16 substrate rings of 17, 24 NMOS gates outside a ring

Without C_M and R_M the zout row is missed by less than on the schematic, where every point is over 300 Ohm and the
highest reads 738.3 Ohm (LDO schematic document, Output impedance). The three points that stay within the row are
at ff, 125 C, 200 uA and at ff, both temperatures, 2 mA (267.6 to 291.7 Ohm).

comp_cap_quarter quarters C_R as well as C_C, because C_C alone at a quarter leaves a phase margin above 45 degrees
(legrid:miss:cc_quarter_alone). fast_set_open was first planted in the generator only, with the far side of the gate
on a net of its own. Its layout then no longer matched the schematic, so the extracted nets kept no names, the
benches' nodesets found no node, and the settle bench's operating point failed at every point: the CI run of commit
6e2c61d could not judge the fault. It is now planted in both, with the gate held open, and it must fail the own row
fast_corner, which the filter bench measures in 18 short AC runs, instead of the settling row, whose 12 cold starts
each cross the release hazard and take about 80 CPU s under the default solver. On a patched copy of the working tree
that followed commit 1481b47, ``signoff sim signoff/ldo.toml filter`` gave fast_corner 270 to 800 Hz on the extracted
netlist, every point under the row's 100 kHz, and an earlier ``signoff sim signoff/ldo.toml settle`` at tt, -40 C, 2.7
V gave settling 100 us (missed). signoff judges only the named row in a fault run, and extraction cannot see the
missing ring of guard_ring_deleted, which is why that fault is a command fault on ``make check``.
