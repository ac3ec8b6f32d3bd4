LDO schematic
=============

The regulator is drawn as a SPICE netlist, cells/ldo.spice, from kit devices only. Every instance in it is printed by
scripts/sizing.py with its size and the reason for it, from the gm/ID tables in scripts/lut where a figure sets the
size, and ``scripts/sizing.py --check cells/ldo.spice`` fails on any instance that differs or is not printed
(tests/test_sizing.py). tests/test_schematic_sizes.py runs Legrid's size check on every device, with the kit's
10 um finger and 8 pF cap_cmim limits. There is no layout yet, so every row below is measured on the schematic and
each binding row keeps its pending row until the layout exists.

Circuit
-------

A master current of VREF over an rhigh resistor (R_B, 1.5 MOhm) is forced by a small NMOS-input amplifier whose tail
is an rhigh resistor gated by EN. C_B (5 pF from the PMOS bias gate PB to VIN) makes PB the dominant pole of the bias
loop. A PMOS mirror copies the master current into the NMOS bias line NB and into the cascode gate VC, and NMOS units
of the same size set the amplifier tail, the minimum load and the fast-set tail. R_F (five rhigh segments) and C_F
(four cap_cmim units) filter VREF into VF, and a transmission gate shorts R_F while FAST_SET is asserted.

The error amplifier is the diff_pair_large device set with NMOS cascodes and a PMOS mirror load at VIN. FB drives
the diode side and VF the output side, whose drain is the pass gate GATE. C_C (5.05 pF in four units) runs from VOUT
to D2, the source of the output-side cascode, so the gate carries no Miller capacitance and follows VIN above the
loop's crossover. C_M (0.49 pF) in series with R_M (100 kOhm of rhigh) runs from VOUT to GATE and damps the local
loop of C_C, D2 and the pass device at high load. C_V (3.98 pF) holds VC to VSS. When EN is low the pass gate and PB
are pulled to VIN, and NB and VOUT to VSS.

.. list-table:: Branch currents at tt, 27 C, as scripts/sizing.py sets them
   :header-rows: 1

   * - Branch
     - Current
   * - Master current and its copies (bias line, cascode gate)
     - 3 x 0.8 uA
   * - Bias amplifier tail
     - 0.4 uA
   * - Error amplifier tail, ten master units
     - 8 uA (12 uA more while FAST_SET is asserted)
   * - Minimum load, four master units
     - 3.2 uA
   * - Start-up
     - none once the bias runs
   * - Total
     - 14.0 uA (13.8 uA measured)

The quiescent bench gives 13.8 uA at tt, 27 C, 3.3 V and 23.2 uA at ff, 125 C, 3.6 V with bcs passives. Against 17
uA typical and 29 uA at that corner, the transient boost may draw about 3.2 uA at rest, if its current scales by the
same 1.68 from typical to the worst corner. The tail gave up three of the thirteen units of the review's study for
this, and the noise at ss stays at 56.3 nV/rtHz. The transient boost and the output pull-down are not in this
schematic.

Runs
----

The figures come from ``signoff run signoff/ldo.toml`` on commit 13d22a9, which measures every corner, temperature,
supply and load that the limits give, and for vout_mismatch 40 samples at tt. cells/ldo.spice is the same in every
commit from 6f85d4d on, so the studies run on 6f85d4d apply unchanged.

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - vout
     - 1.164 to 1.236 V
     - 1.1999 to 1.2010 V
     - ss, 125 C, 2.7 V, 2 mA and ff, 125 C, 3.6 V, zero load
   * - vout_mismatch
     - 1.164 to 1.236 V
     - 1.196 to 1.203 V
     - tt, -40 C, 2.7 V, 2 mA, sample 2 and tt, 125 C, 3.6 V, 10 uA, sample 31
   * - quiescent
     - at most 30 uA
     - 23.2 uA
     - ff, 125 C, 3.6 V
   * - noise
     - at most 100 nV/rtHz
     - 56.3 nV/rtHz
     - ss, 125 C, 3.6 V, 10 uA
   * - settling
     - at most 50 us
     - 26.2 us
     - ss, -40 C, 2.7 V
   * - vout_peak
     - at most 1.32 V
     - 1.257 V
     - ff, 125 C, 2.7 V
   * - filter_corner
     - at most 1000 Hz
     - 809 Hz
     - ff, 125 C, 3.6 V
   * - phase_margin
     - at least 45 deg
     - 66.0 deg
     - ff, 125 C, 2.7 V, 10 uA
   * - headroom_top
     - at least 0.37 V
     - 0.314 V, missed
     - ff, 125 C, zero load
   * - headroom_bottom
     - at least 0.26 V
     - 0.434 V
     - ss, -40 C, 2 mA
   * - headroom_pair
     - at least 0.39 V
     - 0.695 V
     - ff, -40 C, 2 mA
   * - phase_margin_no_load (stretch)
     - at least 45 deg
     - 45.7 deg
     - tt, 125 C, 2.7 V
   * - psrr (stretch)
     - at least 30 dB
     - 37.1 dB
     - ss, 125 C, 2.7 V, 2 mA
   * - noise_budget (stretch)
     - at most 88 nV/rtHz
     - 56.3 nV/rtHz
     - ss, 125 C, 3.6 V, 10 uA
   * - speedup (stretch)
     - at least 6
     - 65.5
     - ff, -40 C, 2.7 V

The headroom_top row is missed at zero load and 125 C as before this change, because the pass device then needs a
VSG of only 0.31 V. The load_step and duty rows are measured by the step and duty benches, and the schematic
without a transient boost misses load_step and duty_high (signoff/pending gives the figures).

Phase margin and C_C
~~~~~~~~~~~~~~~~~~~~

.. list-table:: Lowest phase margin in degrees over both supplies, commit 13d22a9
   :header-rows: 1

   * - Corner, temperature
     - 0
     - 10 uA
     - 200 uA
     - 2 mA
   * - tt, -40 C
     - 51.1
     - 77.3
     - 90.8
     - 92.7
   * - tt, 27 C
     - 47.8
     - 74.3
     - 90.2
     - 92.3
   * - tt, 125 C
     - 45.7
     - 70.4
     - 89.3
     - 91.7
   * - ss, -40 C
     - 52.1
     - 80.5
     - 92.2
     - 93.7
   * - ss, 27 C
     - 48.6
     - 77.8
     - 91.7
     - 93.4
   * - ss, 125 C
     - 45.9
     - 74.0
     - 90.9
     - 92.8
   * - ff, -40 C
     - 50.0
     - 72.9
     - 88.9
     - 91.4
   * - ff, 27 C
     - 47.0
     - 69.7
     - 88.2
     - 90.9
   * - ff, 125 C
     - 47.6
     - 66.0
     - 87.2
     - 90.2

C_C is sized for the margin at 10 uA, where the output pole lies closest to the crossover. With four units of
29 um sides the least margin there is 66.0 degrees, and the zero-load stretch row keeps 45.7 degrees. Units of
28 um give 63.1 and 43.2 degrees, missing the stretch row (studies/ldo_compensation). The loop bench gives a gain
margin of at least 10.3 dB in the same run.

With C_C at a quarter (tests/faults/comp_cap_quarter.patch applied to a copy of commit 13d22a9, then ``signoff sim
signoff/ldo.toml loop --schematic --samples 0``) the margin at 10 uA falls below 45 degrees at every corner and
temperature, down to 24.1 degrees, so the comp_cap_quarter fault fails the phase_margin row.

.. list-table:: Lowest phase margin in degrees with C_C at a quarter
   :header-rows: 1

   * - Corner, temperature
     - 0
     - 10 uA
     - 200 uA
     - 2 mA
   * - tt, -40 C
     - 21.4
     - 38.1
     - 67.3
     - 80.1
   * - tt, 27 C
     - 18.5
     - 33.9
     - 64.9
     - 78.9
   * - tt, 125 C
     - 16.3
     - 28.6
     - 61.1
     - 76.7
   * - ss, -40 C
     - 23.1
     - 43.4
     - 72.3
     - 83.2
   * - ss, 27 C
     - 20.0
     - 38.8
     - 70.2
     - 82.2
   * - ss, 125 C
     - 17.1
     - 32.8
     - 66.7
     - 80.3
   * - ff, -40 C
     - 19.2
     - 32.0
     - 60.5
     - 76.0
   * - ff, 27 C
     - 16.7
     - 28.3
     - 57.9
     - 74.5
   * - ff, 125 C
     - 17.9
     - 24.1
     - 53.8
     - 72.0

Supply rejection
~~~~~~~~~~~~~~~~

PSRR at 100 kHz is 37.1 to 42.5 dB over every row point. It is set mainly by C_M, which ties GATE to VOUT while the
gate must follow VIN. With C_M at 1 pF (studies/ldo_compensation/cm_1pf.patch) the least PSRR is 31.4 dB, which is
why C_M is held at 0.49 pF. The smaller C_M keeps the gain margin at 10.3 dB.

Load step and VC decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim studies/ldo_step/step.toml step --schematic`` steps the load from 0 to 2 mA and back with 100 ns
edges on the block's own 100 pF, without a boost, on commit 6f85d4d.

.. list-table:: Load step without a boost (mV)
   :header-rows: 1

   * - Corner
     - Droop
     - Release
     - VC dip
     - Droop without C_V
   * - tt, 27 C, 3.3 V
     - 87.5
     - 98.8
     - 3.3
     - 117.0
   * - ss, 125 C, 2.7 V
     - 113.8
     - 126.1
     - 3.9
     - 150.5
   * - ff, -40 C, 3.6 V
     - 71.5
     - 74.6
     - 3.1
     - 96.3

D2 follows VOUT during the step, and without C_V the cascode gate dips 36 to 56 mV with it
(studies/ldo_step/no_vc_cap.patch). The peak-to-peak VOUT late in each plateau is below 0.03 mV, so the loop does
not ring after either edge.

Bias start-up
~~~~~~~~~~~~~

XMsu (gate at VREF, source at X) pulls PB down while X sits below VREF, and XMse in series opens its path while EN
is low. With the loop opened at the gate of XMb1 and driven at 0 V, X returns above VREF at the slow and fast corners
and both temperature ends, so the bias loop has no operating point at X = 0. The zero-current state of the first
review was the unsettled end of ngspice's transient operating point. In ``signoff run signoff/ldo.toml`` on commit
be2296c the loop bench at tt, -40 C, 2.7 V, 2 mA logged that source stepping failed and the transient operating point
was used, and its VF was 26 mV with VREF at 1.2 V.

tests/test_startup.py holds the start-up to these cases at ss and ff, -40 and 125 C:

.. list-table:: Start-up tests
   :header-rows: 1

   * - Case
     - Requirement
   * - operating point from X = 0, NB = 0.03 V, VOUT = 0.81 V (.nodeset), 2 mA
     - X within 30 mV of VREF, NB above 0.3 V, VOUT within 36 mV of 1.2 V
   * - EN rising with X and NB at 0 V and PB at VIN
     - X at 90 percent of VREF within 20 us of EN
   * - EN low, ff, 125 C, 3.6 V, bcs
     - at most 1 nA through the start-up path

Without XMsu and XMse, X is later than 20 us at ss, -40 C, 2.7 V, and with XMse removed the start-up draws well over
1 nA while EN is low. Both cases are in the test and must fail.

Faults
------

.. list-table:: Faults on the schematic, commit 13d22a9
   :header-rows: 1

   * - Fault
     - Caught by
   * - comp_cap_quarter (one C_C unit of four)
     - phase_margin, 24.1 deg at ff, 125 C, 2.7 V, 10 uA
   * - mirror_doubled (XMp2 and XMp3 twice as wide)
     - quiescent, 41.2 uA at ff, 125 C, 3.6 V
   * - cascode_gate_vin (both cascode gates on VIN)
     - headroom_bottom, 4.5 mV at ss, -40 C, 2 mA
   * - fast_set_open (the fast-set transmission gate left out)
     - settling, 100 us (the pulsed run's length) at every point
   * - amplifier tail halved (studies/ldo_faults/tail_halved.patch)
     - nothing; listed as legrid:miss:tail_halved

The halved tail meets every row on the schematic (studies/ldo_faults), settling included (at most 27.9 us). The
load_step row, where a slower amplifier would count, is already missed by the schematic without a boost, so it
cannot catch the fault yet.

Filter corner (R4)
~~~~~~~~~~~~~~~~~~

At ff, 125 C the filter bench gives 809 Hz. From the schematic values and the kit's model card (rhigh at 1020 Ohm
per square with its temperature coefficients and a width 0.08 um narrower than drawn, cap_cmim at 0.9 times 1.5
fF/um2) R_F is 8.63 MOhm and C_F 22.5 pF, so 1/(2 pi R_F C_F) is 821 Hz. tests/test_filter_corner.py makes this
comparison within 3 percent. At tt, 27 C the same bench gives 435 Hz (the run on commit 13d22a9), and the second
case of the test holds it at or below 480 Hz.

Bias loop
~~~~~~~~~

The bias loop is internal, so no bench of the block can open it. tests/test_bias_loop.py opens it at the gate of
the bias amplifier's input device in a copy of the schematic and requires a phase margin of 45 degrees at ss, -40 C,
2.7 V, at tt, and at ff, -40 C and 125 C, 3.6 V. Without C_B the same test finds less than 45 degrees at ss, -40 C,
where ``python3 studies/miller/run.py bias_kick_no_cb``, on the frozen copy of the schematic at commit 4a299c0
(before the start-up devices XMsu and XMse), shows a sustained oscillation on PB with a period of
0.173 us after a 1 mV step on VREF.

Power-up and FAST_SET
---------------------

The plan's cold start has VIN present while EN and VREF rise. With VIN and VREF present and EN raised in 100 ns,
VOUT peaks at 1.2016 V at tt, 27 C with a 10 uA load. If EN is instead tied to VIN while VIN ramps from 0 to 3.3 V
in 10 us, VOUT overshoots to 2.70 V, with FAST_SET asserted or not, because the bias line (NB) reaches 0.5 V only at
15 us, 5 us after VIN reaches 3.3 V, and neither tail carries current before then. If VREF is present before VIN,
C_F charges through the PMOS half of the fast-set gate. EN must therefore be asserted after VIN is good, and VREF
must not lead VIN. While FAST_SET is asserted, VOUT sits 1.05 percent high at ff, 125 C, 3.6 V, 10 uA, which the
settle bench will cover once FAST_SET is released. These figures come from ``python3 studies/miller/run.py`` (cases
enable_step, power_up, power_up_fast_set and fast_set_dc), which runs the decks in studies/miller on the copy of the
earlier schematic (Miller compensation) kept there. They have not been repeated on the present schematic.