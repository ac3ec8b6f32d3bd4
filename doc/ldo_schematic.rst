LDO schematic
=============

The regulator is drawn as a SPICE netlist, cells/ldo.spice, from kit devices only. Every width and length in it is
printed by scripts/sizing.py from the gm/ID tables in scripts/lut, with the figure each one is sized for, and
tests/test_sizing.py holds the netlist to those sizes. There is no layout yet, so every row below is measured on
the schematic with ``signoff run signoff/ldo.toml`` and ``signoff sim ... --schematic``, and each binding row keeps
its pending row until the layout exists.

Circuit
-------

A master current of VREF over an rhigh resistor (R_B, 1.5 MOhm) is forced by a small NMOS-input amplifier whose tail
is an rhigh resistor gated by EN. C_B (5 pF from the PMOS bias gate to VIN) makes that gate the dominant pole of the
bias loop, which rings at ss, -40 C without it. A PMOS mirror copies the master current into an NMOS diode, and NMOS
units of the same size set the amplifier tail, the minimum load and the cascode gate. R_F (five rhigh segments) and
C_F (four cap_cmim units) filter VREF, and a transmission gate shorts R_F while FAST_SET is asserted. The error
amplifier is the diff_pair_large device set with NMOS cascodes and a PMOS mirror load at VIN. FB drives the diode
side and the filtered reference the output side, whose drain is the pass gate. C_C with a series R_Z runs from VOUT
to the pass gate. FAST_SET adds fifteen master units to the tail. When EN is low the pass gate and the PMOS bias
gate are pulled to VIN, and the NMOS bias line and VOUT to VSS.

.. list-table:: Branch currents at tt, 27 C, as scripts/sizing.py sets them
   :header-rows: 1

   * - Branch
     - Current
   * - Master current and its copies (bias line, cascode gate)
     - 3 x 0.8 uA
   * - Bias amplifier tail
     - 0.4 uA
   * - Error amplifier tail
     - 4 uA (12 uA more while FAST_SET is asserted)
   * - Minimum load
     - 3.2 uA

The transient boost and the output pull-down of the plan are not in this schematic. They are designed with the
step and duty benches in the next part, together with the settle bench.

Runs
----

The figures below come from ``signoff run signoff/ldo.toml`` on commit 9523f94, which measures every corner,
temperature, supply and load that the limits give and, for the vout row, 40 mismatch samples at tt.

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - vout
     - 1.164 to 1.236 V
     - 1.197 to 1.206 V
     - tt, 125 C, 3.6 V, 10 uA, sample 13 (high end)
   * - quiescent
     - at most 30 uA
     - 16.7 uA
     - ff, 125 C, 3.6 V
   * - noise
     - at most 100 nV/rtHz
     - 57.1 nV/rtHz
     - ss, 125 C, 2.7 V, 10 uA
   * - filter_corner
     - at most 1000 Hz
     - 810 Hz
     - ff, 125 C, 3.6 V
   * - phase_margin
     - at least 45 deg
     - 74.8 deg
     - ff, 125 C, 2.7 V, 10 uA
   * - phase_margin_no_load (stretch)
     - at least 45 deg
     - 45.4 deg
     - ss, 125 C, 2.7 V
   * - noise_budget (stretch)
     - at most 88 nV/rtHz
     - 57.1 nV/rtHz
     - ss, 125 C, 2.7 V, 10 uA
   * - psrr (stretch)
     - at least 30 dB
     - 6.2 dB, missed
     - ss, 125 C, 2.7 V, 10 uA

Pass gate range (R1)
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/ldo.toml headroom --schematic --at iload=0,10u,2m --at temp=-40,125`` sweeps VIN from 2.7 to
3.6 V at every corner with EN following VIN. On commit 4a299c0 it gives the figures below. The room above the pass
gate for the PMOS load is at least 0.31 V (ff, 125 C, zero load, where the pass device needs a VSG of only 0.31 V),
the room below it for the output cascode at least 0.43 V (ss, -40 C, 2 mA) and the drain-source voltage of the input
pair at least 0.64 V. VOUT stays between 1.1999 and 1.2008 V over the whole sweep.

Quiescent current (R2)
~~~~~~~~~~~~~~~~~~~~~~

The worst corner is ff with bcs resistors, 125 C and 3.6 V, where the quiescent bench gives 16.7 uA against the
27 uA that the plan allows the schematic before layout.

Filter corner (R4)
~~~~~~~~~~~~~~~~~~

At ff, 125 C the filter bench gives 810 Hz. From the schematic values and the kit's model card (rhigh at 1020 Ohm
per square with its temperature coefficients and a width 0.08 um narrower than drawn, cap_cmim at 0.9 times 1.5
fF/um2) R_F is 8.63 MOhm and C_F 22.5 pF, so 1/(2 pi R_F C_F) is 821 Hz. tests/test_filter_corner.py makes this
comparison within 3 percent. At tt, 27 C the same bench gives 435 Hz (``signoff sim signoff/ldo.toml filter
--schematic --corner tt --at temp=27`` on commit 4a299c0), and the second case of the test holds it at or below 480
Hz.

Phase margin (R7 and the 2 mA case)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table comes from ``signoff sim signoff/ldo.toml loop --schematic --at iload=0,10u,200u,2m --at temp=-40,27,125
--at vdd=2.7,3.6`` on commit 4a299c0.

.. list-table:: Lowest phase margin in degrees over both supplies
   :header-rows: 1

   * - Corner, temperature
     - 0
     - 10 uA
     - 200 uA
     - 2 mA
   * - tt, -40 C
     - 59.7
     - 101.0
     - 133.8
     - 139.1
   * - tt, 27 C
     - 52.8
     - 91.7
     - 124.5
     - 129.3
   * - tt, 125 C
     - 46.0
     - 80.1
     - 113.5
     - 118.2
   * - ss, -40 C
     - 59.7
     - 106.3
     - 139.0
     - 144.1
   * - ss, 27 C
     - 52.5
     - 96.7
     - 128.6
     - 132.9
   * - ss, 125 C
     - 45.4
     - 84.5
     - 116.6
     - 120.7
   * - ff, -40 C
     - 59.6
     - 94.3
     - 127.4
     - 133.1
   * - ff, 27 C
     - 53.0
     - 85.5
     - 119.3
     - 124.7
   * - ff, 125 C
     - 47.0
     - 74.8
     - 109.4
     - 114.8

The margin at 2 mA and -40 C is 133 degrees or more with C_C of 15 pF and R_Z of 31 kOhm. R_Z was chosen from a
sweep of 20 to 60 kOhm whose decks are not kept in the repository, so its results are not given here. The loop bench
also prints the gain margin, at least 13.1 dB in every case of the same run. Zero load is the weakest case, as the
plan expects, because the pass device then carries only the minimum load.

Bias loop
~~~~~~~~~

The bias loop is internal, so no bench of the block can open it. tests/test_bias_loop.py opens it at the gate of
the bias amplifier's input device in a copy of the schematic and requires a phase margin of 45 degrees at ss, -40 C,
2.7 V, at tt, and at ff, -40 C and 125 C, 3.6 V. Without C_B the same test finds less than 45 degrees at ss, -40 C,
where ``python3 studies/miller/run.py bias_kick_no_cb`` shows a sustained oscillation on PB with a period of
0.173 us after a 1 mV step on VREF.

Supply rejection
~~~~~~~~~~~~~~~~

The psrr stretch row is missed by a wide margin, 6.2 to 11.3 dB at 100 kHz in ``signoff sim signoff/ldo.toml psrr
--schematic`` on commit 4a299c0. C_C ties the pass gate to VOUT, so the gate cannot follow a VIN ripple above the
loop's crossover. Variants with C_C taken to the cascode source on the output side, and with regulated cascodes,
were run from decks that are not kept in the repository, so their results are not given. A C_C taken to a cascode
node closes a local loop through C_C, the injection node and the pass device, which can resonate at 2 mA. With R_N
the impedance of the injection node, that loop keeps 45 degrees only while gm_pass C_C / (C_gate C_OUT) stays below
1 / (R_N C_C), that is for a gate capacitance of at least gm_pass R_N C_C^2 / C_OUT. At 2 mA (about 20 mS) with C_C
of 15 pF and C_OUT of 100 pF this is 1350 pF for a plain cascode (R_N near 30 kOhm) and still about 110 pF for R_N
of 2.5 kOhm, so the node must be held far lower than a few microamps of cascode current allow. Taking C_C to a
cascode node changes the plan's compensation, so it needs its own design review before it is built.

Power-up and FAST_SET
---------------------

The plan's cold start has VIN present while EN and VREF rise. With VIN and VREF present and EN raised in 100 ns,
VOUT peaks at 1.2016 V at tt, 27 C with a 10 uA load. If EN is instead tied to VIN while VIN ramps from 0 to 3.3 V
in 10 us, VOUT overshoots to 2.70 V, with FAST_SET asserted or not, because the bias line (NB) reaches 0.5 V only at
15 us, 5 us after VIN reaches 3.3 V, and neither tail carries current before then. If VREF is present before VIN,
C_F charges through the PMOS half of the fast-set gate. EN must therefore be asserted after VIN is good, and VREF
must not lead VIN. While FAST_SET is asserted, VOUT sits 1.05 percent high at ff, 125 C, 3.6 V, 10 uA, which the
settle bench will cover once FAST_SET is released. These figures come from ``python3 studies/miller/run.py`` (cases
enable_step, power_up, power_up_fast_set and fast_set_dc), which runs the decks in studies/miller on a copy of the
schematic at commit 4a299c0.