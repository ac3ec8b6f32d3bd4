LDO schematic
=============

The regulator is drawn as a SPICE netlist, cells/ldo.spice, from kit devices only. Every instance in it is printed by
scripts/sizing.py with its size and the reason for it, from the gm/ID tables in scripts/lut where a figure sets the
size, and ``scripts/sizing.py --check cells/ldo.spice`` fails on any instance that differs or is not printed
(tests/test_sizing.py). tests/test_schematic_sizes.py runs Legrid's size check on every device, with the kit's
10 um finger and 8 pF cap_cmim limits. Every row below is measured on the schematic. The rows that signoff judges
are measured on the extracted netlist of the layout, whose figures are in the LDO layout document.

Circuit
-------

A master current of VREF over an rhigh resistor (R_B, 1.5 MOhm) is forced by a small NMOS-input amplifier whose tail
is an rhigh resistor gated by EN. C_B (5 pF from the PMOS bias gate PB to VIN) makes PB the dominant pole of the bias
loop. A PMOS mirror copies the master current into the NMOS bias line NB and into the cascode gate VC, and NMOS units
of the same size set the amplifier tail, the minimum load and the fast-set tail. R_F (thirty rhigh segments) and C_F
(four cap_cmim units) filter VREF into VF, and a transmission gate shorts R_F while FAST_SET is asserted.

The error amplifier is the diff_pair_large device set with NMOS cascodes and a PMOS mirror load at VIN. FB drives
the diode side and VF the output side, whose drain is the pass gate GATE. C_C (5.05 pF in four units) runs from VOUT
to D2, the source of the output-side cascode, so the gate carries no Miller capacitance and follows VIN above the
loop's crossover. C_M (0.49 pF) in series with R_M (100 kOhm of rhigh) runs from VOUT to GATE and damps the local
loop of C_C, D2 and the pass device at high load. C_V (3.98 pF) holds VC to VSS. Both PMOS loads have a PMOS
cascode, and C_R (5.05 pF) runs from VOUT to P2, the source of the output-side load cascode, which is the load-step
boost described below.

The circuit runs from an internal enable ENI, which is EN held low until a VIN-good lockout releases it. EN and
FAST_SET are driven between VSS and VIN. EN is not a low-voltage logic input. An EN high taken from a lower logic
rail, such as 1.8 V, leaves the regulator off, because XMup (a PMOS from VIN with its gate at EN) then holds the
lockout node N1 high. While ENI is low the pass gate, PB, BTE, NB1, VC, VCP, O1 and D2 are pulled to VIN, and NB
and VOUT to VSS (Lockout and the disabled state, below). The bias loop takes the filtered reference VF, not VREF.

The schematic lists the devices that the layout draws, so that LVS compares two independent descriptions. Every
resistor is a string of equal rhigh segments (w=0.5u) in series, as res_string draws it, with the internal nodes
named after the resistor. The pass device is five units of 30u (ng=3) in parallel. mos_layout cannot draw a finger
narrower than 1 um with a drain track, so the inverters, the fast-set gate and the bias amplifier pair are 1 um wide
although their figures ask for 0.5 um. The PMOS switches are drawn at l=0.45u, so that they share an array with the
inverters' PMOS devices.

.. list-table:: Resistor strings
   :header-rows: 1

   * - Resistor
     - Instances
     - Segments
     - Length of each
     - Between
   * - R_F
     - XRf1 to XRf30
     - 30
     - 149 um
     - VREF and VF
   * - R_B
     - XRb1 to XRb4
     - 4
     - 116 um
     - X and VSS
   * - R_BT
     - XRbt1 to XRbt4
     - 4
     - 96 um
     - BT and BTE
   * - R_M
     - XRm1, XRm2
     - 2
     - 15.5 um
     - CM and GATE
   * - R_X
     - XRx1, XRx2
     - 2
     - 4 um
     - CX and D2

.. list-table:: Branch currents at tt, 27 C, as scripts/sizing.py sets them
   :header-rows: 1

   * - Branch
     - Current
   * - Master current and its copies (bias line, cascode gate)
     - 3 x 0.8 uA
   * - Bias amplifier tail
     - 0.4 uA
   * - Error amplifier tail, twelve master units
     - 9.6 uA (12 uA more while FAST_SET is asserted)
   * - Minimum load, four master units
     - 3.2 uA
   * - Load cascode gate, one master unit
     - 0.8 uA
   * - Start-up
     - none once the bias runs
   * - Total
     - 16.4 uA (16.2 uA measured)

In the run on commit f35d0ab (Runs, below) the quiescent bench gives 16.2 uA at tt, 27 C, 3.3 V and 27.2 uA at ff,
125 C, 3.6 V with bcs passives, against 17 uA typical and 29 uA at that corner. The schematic has no output
pull-down.

Runs
----

The figures come from ``signoff run signoff/ldo.toml`` on commit f35d0ab, which measures every corner, temperature,
supply and load that the limits give, and for vout_mismatch 40 samples at tt. signoff/ldo.toml named no layout then,
so the rows were judged on the schematic. Since the layout is named, ``signoff sim signoff/ldo.toml BENCH
--schematic`` repeats a bench on the schematic. The sections on the phase margin,
supply rejection and faults below that name commit 13d22a9 describe the schematic before the load-step boost.

.. list-table:: Rows on the schematic, commit f35d0ab
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - vout
     - 1.164 to 1.236 V
     - 1.1996 to 1.2050 V
     - ss, 125 C, 2 mA and ff, 125 C, 3.6 V, zero load
   * - vout_mismatch
     - 1.164 to 1.236 V
     - 1.1972 to 1.2037 V
     - tt, 125 C, 3.6 V, 10 uA, sample 27
   * - quiescent
     - at most 30 uA
     - 27.2 uA
     - ff, 125 C, 3.6 V
   * - noise
     - at most 100 nV/rtHz
     - 56.6 nV/rtHz
     - ss, 125 C, 3.6 V, 10 uA
   * - settling
     - at most 50 us
     - 32.9 us
     - ss, -40 C, 2.7 V
   * - vout_peak
     - at most 1.32 V
     - 1.287 V
     - ff, 125 C, 2.7 V
   * - filter_corner
     - at most 1000 Hz
     - 809 Hz
     - ff, 125 C, 3.6 V
   * - phase_margin
     - at least 45 deg
     - 72.8 deg
     - ff, 125 C, 3.6 V, 10 uA
   * - load_step
     - at most 100 mV
     - 83.3 mV
     - ss, 125 C, 2.7 V
   * - duty_low
     - at least 1.164 V
     - 1.1996 V
     - ss, 125 C, 2.7 V
   * - duty_high
     - at most 1.236 V
     - 1.2267 V
     - ss, 125 C, 2.7 V
   * - step_ripple
     - at most 5 mV
     - 0.52 uV
     - ff, 125 C, 3.6 V
   * - headroom_top
     - at least 0.59 V
     - 0.331 V, missed
     - ff, 125 C, zero load
   * - headroom_bottom
     - at least 0.27 V
     - 0.362 V
     - ss, 125 C, 2 mA
   * - headroom_pair
     - at least 0.40 V
     - 0.704 V
     - ff, -40 C, 2 mA
   * - phase_margin_no_load (stretch)
     - at least 45 deg
     - 58.6 deg
     - ff, 125 C, 2.7 V
   * - psrr (stretch)
     - at least 30 dB
     - 36.3 dB
     - ss, -40 C, 2.7 V, 10 uA
   * - noise_budget (stretch)
     - at most 88 nV/rtHz
     - 56.6 nV/rtHz
     - ss, 125 C, 3.6 V, 10 uA
   * - speedup (stretch)
     - at least 6
     - 44.3
     - ff, 125 C, 3.6 V

The headroom_top row is missed at light load, because the pass device then needs a VSG of only 0.33 V (ff, 125 C,
zero load) while VIN - GATE spans the PMOS load and its cascode, whose saturation voltages add to 0.481 V. The
headroom limits are the saturation voltages along each chain plus 0.1 V, read by tests/test_headroom_bench.py on
this schematic, so the limits of headroom_top, headroom_bottom and headroom_pair rose to 0.59, 0.27 and 0.40 V with
the boost. 8 of the 18 points of headroom_top are missed (``signoff sim signoff/ldo.toml headroom --schematic``).

Operating points
~~~~~~~~~~~~~~~~

Every bench that starts from an operating point (dc, quiescent, noise, filter, loop, psrr, headroom, settle, step,
duty and off) turns ngspice's transient fallback off before its first analysis, with ``optran 1 1 1 0 0 0``. When
gmin and source stepping fail, ngspice-45 otherwise runs a 10 us transient from the sources' values at time zero and
takes where it ends for the operating point. That point need not be a solution, and the run reports no error. With
the fallback off, such a run has no operating point and signoff voids it. The powerup bench turns the fallback off
as well, although its operating point, at VIN = 0 V, needs none.

Each of these benches also prints op_vout_v, VOUT at its operating point (for step, duty and off, the first point
of the transient). After each run signoff starts benches/op_check.py, which fails the run if its log shows the
fallback, or if op_vout_v is missing, printed twice, not a number or outside 1.1 to 1.3 V. The range tells a
regulating output from one at a rail, so it is wider than the vout row.

With the minimum load (XMm1 to XMm4) removed, the quiescent bench now fails at tt, 27 C, 3.3 V and at ff, -40 C,
3.6 V. With the fallback put back, the same bench prints a current within the quiescent row (4.05 uA at tt) while
VOUT sits at 0.144 V, out of range, on the schematic of commit 6fc18c1. Before the VIN-good lockout VOUT sat above
3.2 V there. tests/test_op_check.py holds both cases, the quiescent bench with EN low at ff, -40 C, 3.6 V, and
every guarded bench on a stand-in whose operating point only the fallback reaches (a node held by capacitors alone).

The settle bench's own operating point, with EN high, is guarded like the others, and its transients start cold
with ``uic``: VIN rises from 0 in 1 us with every capacitor discharged and EN held low, so no operating point with
EN low is needed.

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
margin of at least 10.3 dB in the same run. Every figure of this section and of the next is repeated by
``studies/ldo_compensation/run.sh``, which runs the loop and psrr benches on copies of commit 13d22a9.

With C_C at a quarter (tests/faults/comp_cap_quarter.patch of commit 13d22a9, which has no C_R, applied to a copy of
that commit, then ``signoff sim signoff/ldo.toml loop psrr --schematic --samples 0``) the margin at 10 uA falls below
45 degrees at every corner and temperature, down to 24.1 degrees, so the comp_cap_quarter fault fails the phase_margin
row.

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

On commit 13d22a9, PSRR at 100 kHz is 37.1 to 42.5 dB over every row point. It is set mainly by C_M, which ties GATE
to VOUT while the gate must follow VIN. With C_M at 1 pF (studies/ldo_compensation/cm_1pf.patch) the least PSRR is
31.4 dB, which is why C_M is held at 0.49 pF. The smaller C_M keeps the gain margin at 10.3 dB.

Output impedance
~~~~~~~~~~~~~~~~

The zout bench drives VOUT with a small-signal current of 1 A from 1 kHz to 100 MHz, 200 points a decade, on top of
a DC load of 200 uA or 2 mA, with EN high, FAST_SET low and FB on VOUT. It prints the highest magnitude of Zout in
the band (peak_ohm) and the frequency of that point (peak_hz). With 200 points a decade a peak with a Q of 8 reads
at most 0.5 percent low. The peak lies between 12 and 40 MHz, far above the crossover of the regulation loop, so the
loop bench, which opens FB only, cannot see it. ``signoff sim signoff/ldo.toml zout --schematic`` on commit 23cb135
gives:

.. list-table:: Peak output impedance on the schematic, commit 23cb135 (Ohm)
   :header-rows: 1

   * - Corner, temperature
     - 200 uA
     - 2 mA
   * - tt, -40 C
     - 210.4
     - 229.3
   * - tt, 125 C
     - 197.1
     - 169.9
   * - ss, -40 C
     - 231.3
     - 254.6
   * - ss, 125 C
     - 208.8
     - 186.1
   * - ff, -40 C
     - 186.5
     - 194.8
   * - ff, 125 C
     - 183.8
     - 148.7

The zout row allows 300 Ohm. C_M with R_M damps this peak. With both left out, the same command on a copy of that
commit with tests/faults/rm_open.patch applied gives 311.4 to 738.3 Ohm, highest at ss, -40 C, 2 mA.
tests/test_zout_bench.py checks the figure against a second simulation of the schematic at tt, 27 C, 2 mA: a
transient with a 10 uA sine at peak_hz, whose peak-to-peak VOUT must give the same impedance within 1 percent.

Line steps
~~~~~~~~~~

The line_step bench starts from the operating point at VIN = 3.3 V, takes VIN to 3.0 V and back with 1 us edges and
10 us plateaus, and prints the largest distance of VOUT from 1.2 V over the 23 us run (excursion_mv). VIN takes
these levels at every corner, whatever the corner's supply, and EN is tied to VIN. signoff refuses a deck that never
uses the corner's supply under a row without a reason, and the line_step row of signoff/ldo.toml has none yet, so
the bench is not entered there and the row stands in the pending list. ``studies/ldo_line_step/run.sh`` runs the
bench through a configuration of its own, which repeats the row with a reason. On commit b5092b2 it gives 7.26 to
16.46 mV on the schematic, highest at ss, 125 C, 10 uA, against the row's 36 mV. tests/test_line_step_bench.py
checks the figure at tt, 27 C, 10 uA against a second simulation: the .ac transfer from VIN to VOUT, applied to the
bench's VIN waveform by FFT, must give the same excursion within 10 percent.

The specification's supply range is wider than the row's step. The same script runs the bench between 3.6 and 2.7 V
on the schematic, with 1 us and with 10 us edges:

.. list-table:: VIN stepped from 3.6 to 2.7 V and back, schematic, commit b5092b2, worst of 10 uA and 2 mA
   :header-rows: 1

   * - Corner, temperature
     - 1 us edges
     - VOUT, 1 us edges
     - 10 us edges
   * - tt, -40 C
     - 55.2 mV
     - 1.1448 to 1.2386 V
     - 3.9 mV
   * - tt, 125 C
     - 38.7 mV
     - 1.1624 to 1.2387 V
     - 4.9 mV
   * - ss, -40 C
     - 90.7 mV
     - 1.1102 to 1.2907 V
     - 5.2 mV
   * - ss, 125 C
     - 54.4 mV
     - 1.1456 to 1.2492 V
     - 5.9 mV
   * - ff, -40 C
     - 33.1 mV
     - 1.1669 to 1.2277 V
     - 2.9 mV
   * - ff, 125 C
     - 29.5 mV
     - 1.1755 to 1.2295 V
     - 4.8 mV

With 1 us edges 7 of the 12 points are more than 36 mV from 1.2 V, and the 10 uA load is the worse one at every
corner and temperature. With 10 us edges every point stays within 5.9 mV. The full-range step is three times the
row's, but at ss, -40 C, 10 uA it moves VOUT 5.6 times as far (90.7 against 16.2 mV), so the response to fast steps
over the whole range is far from linear. The row's 0.3 V step therefore understates what a drop of several hundred
millivolts within a microsecond does to VOUT. The cause has not been studied.

Load step and VC decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim studies/ldo_step/step.toml step --schematic`` steps the load from 0 to 2 mA and back with 100 ns
edges on the block's own 100 pF, without a boost, on commit 6f85d4d, and ``studies/ldo_step/run.sh`` repeats it
with and without C_V on copies of that commit.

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

Load-step boost
~~~~~~~~~~~~~~~

The boost is the mirror image of the C_C path. C_C pulls D2 down on a droop, so the output cascode pulls the pass gate
down with a current that its bias does not limit. On a release the output cascode can only turn off, which leaves the
PMOS load's 4.8 uA, half the tail, to pull the gate up. A PMOS cascode (XMpc2) now sits under the output-side load,
and C_R (5.05 pF, four units of 29 um) runs from VOUT into its source P2, so a release pushes C_R's current through
the cascode into the gate, without a limit from its bias. On a droop C_R also takes the load's current away from the
gate. The diode side has the same cascode (XMpc1), because an unmatched pair of loads moved VOUT up, to 1.2122 V at
ff, 125 C, zero load (attempt 2 below). Both cascode gates sit on VCP, one PMOS diode below VIN at one master unit,
which leaves the loads little VSD at rest (0.215 to 0.239 V for XMl2 at ff, 125 C, 3.6 V from zero load to 2 mA,
``studies/ldo_load_cascode/run.sh`` on the schematic of commit 6bb74d7). There is no comparator and no output
pull-down, so nothing in the boost can pull the gate both ways.

P2 follows VIN, so C_R alone carries VIN ripple into the gate and PSRR at 100 kHz falls to 19.8 dB (attempt 1 below).
C_X (5.05 pF from VIN) feeds the same ripple current into D2, where it moves the gate the other way. R_X (25 kOhm)
keeps C_X from loading D2 within a 100 ns step, where C_X straight into D2 cost much of the droop in scratch runs that
are not kept.
VCP carries only 0.15 pF (C_P). With 1.35 pF it follows NB too slowly at power-up, the load cascode stays off while
the tail starts, and VOUT overshoots to 1.347 V (vcp_cap.patch below). Without any capacitor the loop bench's
operating point at tt and ss, -40 C, which ngspice reaches only through its transient fallback, settled with the
amplifier dead and no 0 dB crossing, so C_P is there for the bench as much as for the circuit. The pass device went
from 200u to 150u for less gate charge, which costs headroom_bottom (0.362 V at ss, 125 C against 0.27 V). The tail
went from ten to twelve units, and C_M from 0.49 to 0.22 pF, which loads the gate less on the 1 us release. A scratch
.ac of the output impedance at 2 mA, not kept, showed the same peaking with either C_M; step_ripple is the kept
evidence.

The boost draws one master unit at rest (0.8 uA at tt), and the two tail units 1.6 uA more. As an estimate, not a
kept run, the 150u gate needs a few tenths of a pC to swing 0.7 V, and C_R with C_C delivers 5 pF times the droop,
0.25 pC at 50 mV, within the 30 to 40 ns that the row allows.

Each attempt below is a patch in studies/ldo_boost, first run on copies of commit afe2025.
``studies/ldo_boost/run.sh`` applies each patch to a copy of the checkout and runs ``signoff sim signoff/ldo.toml
BENCHES --schematic --samples 0`` there, and the figures of the table are from that script, run on a checkout whose
schematic is that of commit 6bb74d7 (resistors in segments, capacitor plates turned). Worst values are over every
point of each row.

.. list-table:: Load-step boost attempts
   :header-rows: 1

   * - Attempt
     - Patch
     - Result
   * - 1: load cascode and C_R, VCP decoupled to VIN, no C_X
     - no_cancel.patch
     - PSRR 19.8 dB at ss, -40 C, 3.6 V, 10 uA, under the 30 dB stretch row at all 36 points
   * - 2: C_X and R_X added, diode-side load uncascoded, C_M 0.49 pF
     - attempt2.patch
     - duty_high 1.2467 V at ss, 125 C, 2.7 V, missed at 6 of 12 points; vout up to 1.2122 V (ff, 125 C, zero
       load)
   * - 3: both loads cascoded, C_M 0.22 pF, C_P 0.15 pF (committed)
     - none
     - load_step 83.3 mV, duty_high 1.2267 V, PSRR 36.3 dB, vout_peak 1.288 V
   * - C_P at 1.35 pF
     - vcp_cap.patch
     - vout_peak 1.347 V at ff, 125 C, 3.6 V, missed at 2 of 12 points
   * - pass device at 200u
     - pass_200u.patch
     - load_step 89.9 mV
   * - tail of ten units
     - tail_ten.patch
     - load_step 89.8 mV, duty_high 1.2284 V

.. list-table:: Load step and wake-up load with the boost, commit f35d0ab (worst over both supplies)
   :header-rows: 1

   * - Corner, temperature
     - load_step (mV)
     - duty_high (V)
   * - tt, 125 C
     - 79.2
     - 1.2243
   * - ss, 125 C
     - 83.3
     - 1.2267
   * - ff, 125 C
     - 78.5
     - 1.2224
   * - ff, -40 C
     - 50.2
     - 1.2152

duty_low is at least 1.1996 V, and the late peak-to-peak VOUT in either plateau of the step bench at most 0.52 uV.
The release, not the droop, sets duty_high: the peak comes at the end of the 1 us edge, where the pass current
falls below about 0.4 mA and the gate must rise fastest. The minimum load and the 10 uA floor then bring VOUT back
within microseconds, so no output pull-down was added.

Quartering C_C alone, with C_R left in place (studies/ldo_boost/cc_quarter.patch, run by run.sh), leaves the phase
margin at 58.5 degrees or more at every point of the binding row, and only the zero-load stretch row falls to
44.9 degrees. tests/faults/comp_cap_quarter.patch therefore quarters C_C and C_R together, and is caught at
28.7 degrees (ff, 125 C, 2.7 V, 10 uA). A fault that shrinks C_C alone is not caught by any binding row.

Lockout and the disabled state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A divider of rhigh (R_U, R_D and R_H, 33 segments of 100 um) runs from XMud, a PMOS diode at VIN, through the switch
XMus, which EN opens. XMul mirrors the divider current into N1, and four NMOS of 1u/10u in series (XMuc1 to XMuc4)
compare the tap DIV against it. Their length puts the comparison below, but not far from, the devices'
zero-temperature-coefficient point (scripts/sizing.py), and the threshold moves by 0.22 V over the corners and
temperatures. XMuh shorts R_H while N1 is high,
so VIN must fall about 0.2 V below the rising threshold before the lockout returns. C_U holds N1 at VIN while VIN
ramps. UG, the inverse of N1, and EN form ENB through a NAND gate, and ENI is the inverse of ENB. The divider
carries 0.18 to 0.47 uA at 3.6 V (studies/ldo_lockout_sizing) and nothing while EN is low.

.. list-table:: Lockout thresholds on the schematic, VIN swept up and down in 4 ms with EN tied to VIN
   :header-rows: 1

   * - Corner
     - Rising, V
     - Falling, V
   * - tt, -40 / 27 / 125 C
     - 2.162 / 2.096 / 2.023
     - 1.977 / 1.901 / 1.814
   * - ss, -40 / 27 / 125 C
     - 2.239 / 2.159 / 2.057
     - 2.052 / 1.963 / 1.842
   * - ff, -40 / 27 / 125 C
     - 2.103 / 2.058 / 2.031
     - 1.923 / 1.866 / 1.848

The thresholds come from ``studies/ldo_lockout/run.sh`` on commit a29a659 (the corners' passives, each corner at its
own supply for the sweep's top). The rising threshold lies 0.46 V below the lowest supply at ss, -40 C.

A brown-out, VIN dipping from the corner's supply to 1.5 or 1.9 V for 20 us with 1 us edges and EN tied to VIN, trips
the lockout wherever the dip goes below the falling threshold, and VOUT returns without overshoot: after the dip it
peaks at 1.1624 to 1.1998 V, within 0.2 mV of where it ends 178 us later, at every corner, -40 and 125 C and both
depths (``studies/ldo_brownout/run.sh`` on the working tree that followed commit c370f06). With FAST_SET low VF is
still charging at ss, so VOUT reads 1.147 V (-40 C) and 1.177 V (125 C) before the dip there. At 1.9 V, ss, 125 C, just above that corner's
falling threshold, UG falls only to 0.30 V and VOUT to 1.10 V; at the other points that trip, VOUT falls to 0.34 V
or less.

While ENI is low every node that has no other DC path is parked at VIN: BTE (so BT follows through R_BT), NB1, VC,
VCP, O1 and D2, and TAIL follows D2 through the pair. XMv3 opens VC's diode stack, so VC sits at VIN without current,
and the cascodes start at full drive when ENI rises. With these parks the operating point with EN low converges at
every corner and temperature without ngspice's transient fallback (``studies/ldo_enable/run.sh``, case
enable_low_op; before them it failed at ff, -40 C, 3.6 V and ss, -40 C, 2.7 V). VCP and D2 were the nodes that kept it
from converging: each is otherwise reached only through a device in weak inversion. P1 and P2 are not parked. They
sit between PMOS devices that are off, and the operating point converges without them. The off bench reads the
current from VIN 2 ms after EN falls.

XMb2, the bias amplifier's reference input, is driven from VF. The master current then follows the filtered
reference, and VREF reaches VOUT only through R_F and C_F (Reference rejection, below).

Pre-charge window
~~~~~~~~~~~~~~~~~

The settle bench prints t90_us, the time from EN to VOUT at 90 percent of its final value with FAST_SET pulsed, and
fast_margin_us, the time by which that precedes the fall of FAST_SET (20 us after EN). With C_K from ENB to PB the
falling ENB kicks PB from VIN to near its operating point (C_K, 2.4 pF, against C_B, 5 pF), and XMsu is 4u/1u, so
the bias runs within a few microseconds of ENI. Before these, PB slewed at about 65 mV/us on C_B at ss, -40 C,
because the start-up current flows into R_B and lifts X, which throttles XMsu; VOUT then reached 90 percent 6 us
after FAST_SET had fallen. The LDO layout document gives the figures on the extracted netlist.

The filter bench also prints fast_corner_hz, the corner of VF against VREF with FAST_SET high, for the own row
fast_corner (at least 100 kHz, so that C_F comes within 1 percent of VREF in half the window). With ``--schematic``
on the working tree that followed commit 1481b47 it reads 0.86 MHz at ss, 125 C, 2.7 V and up to 4.91 MHz at ff,
-40 C, 3.6 V, where the transmission gate is at its strongest.

Bias start-up
~~~~~~~~~~~~~

XMsu (gate at VREF, source at X) pulls PB down while X sits below VREF, and XMse in series opens its path while ENI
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
   * - loop opened at the gate of XMb1 and driven at 0 V
     - X above VREF
   * - EN rising with X and NB at 0 V, PB at VIN and VF pre-charged to VREF
     - X at 90 percent of VREF within 20 us of EN
   * - EN low, ff, 125 C, 3.6 V, bcs
     - at most 1 nA through the start-up path

Every operating point is taken without ngspice's transient fallback. From the zero-current guess, gmin and source
stepping find no operating point of the schematic with the lockout's output UG live, at all four corners for the
first case and at three for the second (all but ff, 125 C). These cases are kept as strict xfails and listed as
misses. The same cases are also run with UG tied to VIN, which is where the lockout settles at 2.7 V and above, and
pass at every corner.

Without XMsu, XMse and the kick capacitor XCk, X is later than 20 us at ss, -40 C, 2.7 V (30.1 us in
``pytest tests/test_startup.py`` on commit 6fc18c1), and with XMse removed the start-up draws well over 1 nA while
EN is low. Both cases are in the test and must fail. With the tail switch of the bias amplifier held off and no
start-up, the operating point is not a normal one at 125 C. At -40 C ngspice finds no operating point of that
netlist, also with UG held.

Faults
------

The faults have since moved onto the layout (LDO layout document, Faults). The table keeps their results on the
schematic.

.. list-table:: Faults on the schematic, commit f35d0ab
   :header-rows: 1

   * - Fault
     - Caught by
   * - comp_cap_quarter (one unit of four of C_C and of C_R)
     - phase_margin, 28.7 deg at ff, 125 C, 2.7 V, 10 uA, and no crossing at ss, -40 C, 3.6 V, 200 uA
   * - mirror_doubled (XMp2 and XMp3 twice as wide)
     - quiescent, 47.6 uA at ff, 125 C, 3.6 V
   * - cascode_gate_vin (the gates of both amplifier cascodes, XMc1 and XMc2, on VIN)
     - headroom_bottom, 3.3 mV at ss, -40 C, 2 mA
   * - fast_set_open (the fast-set transmission gate left out)
     - settling, 100 us (the pulsed run's length) at every point
   * - tail_halved (six of the twelve tail units)
     - load_step, 110.8 mV at ss, 125 C, 2.7 V, 6 of 18 points over 100 mV

With comp_cap_quarter applied, the loop bench at ss, -40 C, 3.6 V, 200 uA found no operating point (gmin and source
stepping failed, and the loop gain was -84 dB at 10 Hz), so it reports -180 degrees, its figure for a loop without a
0 dB crossing. The other 16 points outside the row are genuine margins, the lowest being 28.7 degrees.

The halved tail was a survivor of the random fault draw at review. Before the boost it met every row on the schematic,
and it is now caught by the step bench (``signoff sim signoff/ldo.toml step --schematic`` on a copy with
tests/faults/tail_halved.patch of commit f35d0ab applied). Quartering C_C alone is not caught: C_R still feeds VOUT
into the load cascode and the phase margin stays at 58.5 degrees or more (studies/ldo_boost/cc_quarter.patch), so that
case is the listed miss legrid:miss:cc_quarter_alone and the comp_cap_quarter fault quarters C_C and C_R together.

Filter corner (R4)
~~~~~~~~~~~~~~~~~~

At ff, 125 C the filter bench gives 809 Hz. From the schematic values and the kit's model card (rhigh at 1020 Ohm
per square with its temperature coefficients and a width 0.08 um narrower than drawn, cap_cmim at 0.9 times 1.5
fF/um2) R_F is 8.63 MOhm and C_F 22.5 pF, so 1/(2 pi R_F C_F) is 821 Hz. tests/test_filter_corner.py makes this
comparison within 3 percent. At tt, 27 C the same bench gives 435 Hz (the run on commit 13d22a9), and the second
case of the test holds it at or below 480 Hz.

Reference rejection
~~~~~~~~~~~~~~~~~~~

The filter bench also prints VREF's share at 100 kHz on VOUT (vref_rejection_db_100k) and on VF
(filter_db_100k), both in dB against VREF. The first is the figure that reaches the load, and it exceeds the second
wherever a path from VREF bypasses the filter. Today the bias amplifier (XMb2) and the start-up device (XMsu) take
VREF before R_F, and VOUT passes 6 to 16 dB more of VREF than VF does. The figures below come from
``signoff sim signoff/ldo.toml filter --at temp=-40,27,125 --at vdd=2.7,3.6`` on commit 18e9cb4, with and without
``--schematic``, at 2.7 V. At 3.6 V they differ by 0.11 dB at most.

.. list-table:: VREF at 100 kHz, commit 18e9cb4
   :header-rows: 1

   * - Corner
     - Temperature
     - VOUT, schematic
     - VF, schematic
     - VOUT, extracted
     - VF, extracted
   * - tt
     - -40 C
     - -37.66 dB
     - -49.17 dB
     - -37.93 dB
     - -49.39 dB
   * - tt
     - 27 C
     - -36.18 dB
     - -47.74 dB
     - -36.47 dB
     - -47.90 dB
   * - tt
     - 125 C
     - -33.22 dB
     - -45.66 dB
     - -33.47 dB
     - -45.75 dB
   * - ss
     - -40 C
     - -36.91 dB
     - -52.24 dB
     - -37.32 dB
     - -52.54 dB
   * - ss
     - 27 C
     - -35.52 dB
     - -50.75 dB
     - -35.96 dB
     - -50.96 dB
   * - ss
     - 125 C
     - -32.95 dB
     - -48.59 dB
     - -33.35 dB
     - -48.72 dB
   * - ff
     - -40 C
     - -39.60 dB
     - -45.51 dB
     - -39.70 dB
     - -45.66 dB
   * - ff
     - 27 C
     - -37.89 dB
     - -44.14 dB
     - -38.01 dB
     - -44.25 dB
   * - ff
     - 125 C
     - -33.72 dB
     - -42.11 dB
     - -33.74 dB
     - -42.18 dB

At tt, 27 C R_F is 14.47 MOhm and C_F 24.96 pF (rhigh at 1360 Ohm per square and 0.08 um narrower than drawn,
cap_cmim at 1.5 fF/um2), so the lumped RC passes -47.12 dB at 100 kHz, against -47.74 dB on VF. The rest is R_F's
own capacitance to the substrate, spread along it, which the lumped figure leaves out. tests/test_filter_corner.py
holds filter_db_100k to the lumped figure within 1 dB, and tests/test_ldo_benches.py reads both figures on a
stand-in with a 1 kHz RC to VOUT and a 100 Hz RC to VF.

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

The powerup bench ties EN to VIN and ramps VIN from 0 to the corner's supply in 1 us, 10 us and 1 ms, with FAST_SET
pulsed for 20 us after the ramp or held low, and the row powerup_peak holds VOUT to the vout_peak limit of 1.32 V. The
lockout holds the pass gate at VIN and VOUT at VSS until VIN is good, so the regulator starts as from an EN step at a
supply of about 2.1 V. Its figures on the extracted netlist are in the LDO layout document. Before the lockout VOUT
followed VIN to 3.29 V at ff, -40 C (1 us ramp, schematic), because the pass device is in dropout while VIN is low
and its gate cannot follow a fast VIN.

The paragraph below describes an earlier schematic. The plan's cold start has VIN present while EN and VREF rise. With VIN and VREF present and EN raised in 100 ns,
VOUT peaks at 1.2016 V at tt, 27 C with a 10 uA load. If EN is instead tied to VIN while VIN ramps from 0 to 3.3 V
in 10 us, VOUT overshoots to 2.70 V, with FAST_SET asserted or not, because the bias line (NB) reaches 0.5 V only at
15 us, 5 us after VIN reaches 3.3 V, and neither tail carries current before then. If VREF is present before VIN,
C_F charges through the PMOS half of the fast-set gate. EN must therefore be asserted after VIN is good, and VREF
must not lead VIN. While FAST_SET is asserted, VOUT sits 1.05 percent high at ff, 125 C, 3.6 V, 10 uA, which the
settle bench will cover once FAST_SET is released. These figures come from ``python3 studies/miller/run.py`` (cases
enable_step, power_up, power_up_fast_set and fast_set_dc), which runs the decks in studies/miller on the copy of the
earlier schematic (Miller compensation) kept there. They have not been repeated on the present schematic.