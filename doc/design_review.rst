Design review
=============

Each table below holds the findings of one review of the plan, the schematic
or the layout, with the fix for each and the test or run that covers it. The
fixes for R1 to R10 are written into the Legrid architecture, and no
requirement was eased. The failing case is the condition in which the design or
the flow fails without the fix. Severity is the rating given by the review. The
fix column gives the change to the plan, or the reason why none was made. The
coverage column names the part of the work that carries the test or run, and
then the bench, row or test itself.

Status is given for commit 6bb74d7. A finding is closed when the test or run
that covers it is in place and passes, and open otherwise. Rows on the
extracted netlist are those of ``signoff run signoff/ldo.toml`` on commit
1220af0 (LDO layout document, Rows after extraction). The layout, the
schematic, the benches and the sign-off configuration are the same at commit
6bb74d7 apart from comments, and the only pending row of the regulator there is
ldo:spec:headroom_top.

The figures in the failing case and fix columns of Table 1, and in the failing
case column of Table 5, are the estimates and targets of the document Design
review of the Legrid plan (its first and second rounds), not runs of the
project. Every other figure names the run that gave it: a bench of the project
on a named commit, or a study under studies/ that repeats it. Runs made during
a review that are not kept in the repository are named as such, and their
figures are not given.

Design review of the plan
-------------------------

.. list-table:: Table 1. Findings of the design review of the Legrid plan
   :header-rows: 1
   :widths: 6 27 7 22 27 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - The pass gate cannot rise far enough at light load.
       At ff, 125 C and 13 uA the 200u/0.45u pass device needs a VSG of only
       0.37 V, which a PMOS-input amplifier output cannot reach, so VOUT
       climbs toward VIN.
     - high
     - NMOS-input amplifier with a PMOS mirror load at VIN. Its output drives
       the pass gate directly and reaches within a saturation voltage of VIN.
     - Gm/ID sizing study and schematic part. A .dc sweep of VIN from 2.7 to
       3.6 V at 0, 10 uA and 2 mA on the schematic at each corner, at -40 and
       125 C, printing the pass gate against its range. The vout row.
       signoff sim signoff/ldo.toml headroom --schematic --at
       iload=0,10u,2m --at temp=-40,125 on commit 4a299c0 gives at least
       0.31 V above the pass gate and 0.43 V below it, VOUT 1.1999 to
       1.2008 V. With the cascoded load of the boost the headroom_top row
       (room above the pass gate for the PMOS load) is missed at zero load,
       ff, 125 C, 0.331 V against 0.59 V on the extracted netlist, because
       the load and its cascode share the pass device's VSG
       (studies/ldo_load_cascode, Table 6, B2).
     - open (pending row ldo:spec:headroom_top). The vout row and the other
       headroom rows are met on the extracted netlist.
   * - R2
     - Quiescent current passes the specification's 30 uA limit at the worst
       corner. At ff with rhigh at bcs, 125 C and 3.6 V a constant-gm bias
       rises 2.23 times, so the planned 15 uA becomes 33 uA.
     - high
     - Master current set by VREF over rhigh, which rises 1.68 times at that
       corner, and a typical total near 12 uA. The schematic must show at most
       27 uA there before layout.
     - Gm/ID sizing study and schematic part. The quiescent bench at ff,
       125 C and 3.6 V on the schematic, then the quiescent row after
       extraction, where the mirror-ratio fault must fail. signoff run
       signoff/ldo.toml on commit 9523f94 gives 16.7 uA there on the
       schematic.
     - closed. The quiescent row reads 27.16 uA on the extracted netlist,
       and the mirror_doubled fault fails it (LDO layout document, Faults).
   * - R3
     - The transient boost as first drawn cannot supply its current. On a 0 to
       2 mA step in 100 ns at 125 C, a device biased at 1 uA and driven by a
       100 mV coupled droop gives about 9 uA. The 0.6 pF pass gate then lags
       by about 37 ns where 5 ns is allowed.
     - high
     - dV/dt on VOUT is sensed as a current into a low-impedance node and
       mirrored with a gain of about five onto the pass gate.
     - Transient benches and layout part. The step bench at ss, -40 C, 2.7 V
       and at ff, 125 C, 3.6 V, printing the boost current and the pass gate.
       The load_step row.
     - closed. The boost is C_R into the load cascode (LDO schematic
       document, Load-step boost). load_step reads 92.7 mV on the extracted
       netlist, and the tail_halved fault fails it. The step bench prints
       neither the boost current nor the pass gate.
   * - R4
     - The filter corner passes the specification's 1 kHz limit at the hot
       fast corner. At ff with bcs passives and 125 C, R_F times C_F falls to
       0.537 of typical, so a 600 Hz typical corner becomes 1.12 kHz.
     - high
     - Typical corner at most 480 Hz, which gives about 900 Hz at that corner.
       The run with FAST_SET held low lasts 3 ms for the 300 Hz case at ss,
       -40 C.
     - Gm/ID sizing study and schematic part. The filter bench at ff, 125 C
       at both supplies, compared once with 1/(2 pi R_F C_F) from the
       extracted values. On the schematic signoff run signoff/ldo.toml on
       commit 9523f94 gives 810 Hz against a hand value of 821 Hz
       (tests/test_filter_corner.py), and signoff sim signoff/ldo.toml
       filter --schematic --corner tt --at temp=27 on commit 4a299c0 gives
       435 Hz.
     - closed. filter_corner reads 271 to 804 Hz on the extracted netlist.
       The hand value is compared with the schematic's values in
       tests/test_filter_corner.py, not with the extracted ones.
   * - R5
     - A load release leaves VOUT high between bursts. After a 2 mA to 10 uA
       release in 1 us the pass device is off and only the minimum load
       drains C_OUT, at about 0.13 V/ms. An overshoot above 36 mV then lasts
       through most of the 0.9 ms gap.
     - high
     - Output pull-down on VOUT, off at rest and driven by the overshoot side
       of the boost. The boost is sized for at most 25 mV on the 1 us release.
     - Transient benches and layout part. The duty bench at ss, -40 C, 2.7 V
       and at ff, 125 C, 3.6 V. The duty_high row and the release half of the
       step bench.
     - closed. duty_high reads 1.2304 V on the extracted netlist, so no
       output pull-down was added (Table 5, S5, which also corrects the
       drain rate of this finding).
   * - R6
     - laygo2 does not load in KLayout's Python. The laygo2 wheel declares no
       dependencies, so pip --target installs it without matplotlib, which
       laygo2 imports at load. A silent klayout.db fallback would hide this.
     - medium
     - make setup installs laygo2 0.6.9 and matplotlib into build/pylib with
       /usr/bin/python3 -m pip install --target. The layout step stops with an
       error when laygo2 does not import.
     - Legrid core part. The layout step (layout/build.py under
       klayout -zz -r) prints the laygo2 version that it loaded, and CI prints
       it as well. tests/test_errors.py runs the layout step with an empty
       folder in place of build/pylib and requires it to fail and to write no
       GDS.
     - closed
   * - R7
     - Phase margin near 32 degrees at zero load. At tt, 27 C and zero load
       the pass device carries only the 3 uA minimum load, so the output pole
       falls to about 140 kHz, below a 200 kHz crossover.
     - medium
     - A stretch row records the margin at zero load. If it is short, a copy
       of the pass current is added to the amplifier tail.
     - Gm/ID sizing study and schematic part. The loop bench at iload = 0 at
       all corners (row phase_margin_no_load). On the schematic signoff sim
       signoff/ldo.toml loop --schematic --at iload=0,10u,200u,2m --at
       temp=-40,27,125 --at vdd=2.7,3.6 on commit 4a299c0 gives 45.4 to
       59.7 degrees at zero load, and at least 74.8 degrees at the binding
       loads.
     - closed. phase_margin_no_load reads 57.8 degrees on the extracted
       netlist, so no copy of the pass current was added to the tail.
   * - R8
     - The guard-ring check can be silenced by the fault that it must catch.
       If the requirement came from the generator parameters, a one-line patch
       that drops a ring from the generator would drop the requirement too.
     - medium
     - A general rule (each MOS device inside a closed ring of its bulk type)
       and a ring table committed in tests/cases. An empty, missing or garbled
       table fails the check.
     - legrid/checks/guard_ring.py reads the rule from the layout and the
       counts from tests/cases/guard_rings.toml, and tests/test_checks.py
       holds cases with an empty, a missing and a garbled table, a cell
       missing from the table, a ring with a gap and a device outside its
       ring, each of which must fail. `make check` runs it on all ten
       primitive cells. The guard_ring_deleted fault in
       signoff/primitives.toml deletes the line of the MOS array generator
       that draws the bulk ring, and in `signoff run signoff/primitives.toml`
       the copy's `make check` fails with the guard-ring check's message. The
       guard_ring_deleted fault of signoff/ldo.toml leaves out the input
       pair's ring in the LDO layout, and the copy's `make check` fails with
       "substrate rings: 16 found, 17 required by the ring table".
     - closed
   * - R9
     - C_C breaks the area row and slows start-up. At 30 nV/rtHz input noise
       gm1 must be 28 to 46 uS, so a 200 kHz crossover needs C_C of 23 to
       37 pF. With C_OUT and C_F the MIM alone passes the specification's
       80,000 um2 stretch limit, and start-up slews for 19 to 30 us at ss,
       -40 C.
     - medium
     - Input white noise allowed up to 50 nV/rtHz, which shrinks gm1 and C_C.
       FAST_SET raises the amplifier tail four times during pre-charge. MIM is
       placed over devices where the rules allow.
     - Gm/ID sizing study and schematic part. The area row and the settle
       bench at ss, -40 C, 2.7 V.
     - closed for the settling row (34.1 us on the extracted netlist). Open
       for the area: the stretch row is missed at 257,279 um2, and nothing
       is placed under the MIM (Table 7, L5).
   * - R10
     - CI time does not close at the plan's per-run figure. 54 transient runs
       at up to 2 minutes each take 54 minutes on two cores before extraction
       and the short runs.
     - medium
     - At most 40 s per transient run on the extracted netlist, with both
       sign-off runs started together and a table of measured times kept with
       the documentation.
     - Transient benches and layout part. The per-bench times in the CI log,
       summed under 50 minutes.
     - closed. The transient and loop benches run with ngspice's KLU
       solver, and the longest run on the extracted netlist, a settle run at
       -40 C, takes 23.4 CPU s (CI time document, Runs).

Second review of the plan
-------------------------

The cases below were found by reading the plan, and the failing case column
gives the estimates of that reading. Each was then run on the LDO schematic
(cells/ldo.spice), which follows the plan with Miller compensation to the
pass gate and has no transient boost yet. The transient runs are repeated by
python3 studies/miller/run.py on a copy of the schematic at commit 4a299c0
(studies/miller). The decks of the cascode variants are not kept in the
repository, so their figures are not given.

.. list-table:: Table 2. Cases of the second review of the plan
   :header-rows: 1
   :widths: 6 30 30 22 12

   * - Case
     - Failing case
     - Run and result
     - Rule for the part that covers it
     - Status
   * - C1
     - The LDO can oscillate at 2 mA through its local loops and still pass
       each row. The phase-margin probe opens only FB, .op and .noise cannot
       show an oscillation, the specification's load_step limit allows
       100 mV, the duty rows look only between bursts, and settling runs at
       10 uA.
     - A 0 to 2 mA to 0 load step with 100 ns edges at tt, 27 C, 3.3 V, at
       ss, -40 C, 2.7 V and at ff, 125 C, 3.6 V (cases load_step_tt,
       load_step_ss and load_step_ff). Over the last 10 us of the 50 us
       plateau at 2 mA VOUT moved by at most 61 nV peak to peak, and over the
       last 10 us of the 140 us plateau at zero load by at most 0.66 uV, so
       the Miller loop does not ring. After the release VOUT falls through
       1.2 V to 1.060 V at ss before it settles. The boost loop of the case
       is not built.
     - The step bench prints the peak-to-peak VOUT late in the 2 mA and zero
       load plateaus, held to 5 mV in the project's own tests, with a ringing
       case that must fail.
     - closed. With the boost (C_R into the load cascode) step_ripple reads
       at most 0.76 uV on the extracted netlist, and tests/test_step_bench.py
       holds a ringing case that must fail.
   * - C2
     - The boost cannot deliver the charge that the pass gate needs on the 0
       to 2 mA step in 100 ns while C_C loads the pass gate.
     - Without a boost the same step droops VOUT to 0.665 V at tt and
       overshoots to 1.61 V on release (0.614 to 0.681 V and 1.59 to 1.65 V
       over the three corners). C_C was 15 pF on the pass gate in that
       schematic, so the charge of the case was larger still.
     - The boost is sized by the charge that the pass gate needs, and
       load_step is shown on the schematic before layout.
     - closed. The boost moves the gate without loading it. load_step reads
       92.7 mV (ss, 125 C, 2.7 V) and duty_high 1.2304 V on the extracted
       netlist.
   * - C3
     - Miller compensation to the pass gate limits the rejection of VIN at
       100 kHz to about 7 dB, against the specification's stretch psrr limit
       of 30 dB.
     - signoff sim signoff/ldo.toml psrr --schematic on commit 4a299c0
       gives 6.2 to 11.3 dB at 100 kHz over all corners, so the case holds.
       Variants with C_C taken to the cascode source on the output side, and
       with regulated cascodes, were run from decks that are not kept, so
       their figures are not given. With C_C taken to D2 and C_M with R_M
       to the pass gate (commit 6f85d4d), signoff run signoff/ldo.toml
       gives at least 37.1 dB at every corner, temperature, supply and load
       of the row.
     - C_C to the source of the output-side cascode, damped by C_M and R_M,
       after the design review of the revised compensation (Table 5).
     - closed. The psrr stretch row reads 37.5 dB on the extracted
       netlist.

Moving C_C to a cascode node changed the plan's compensation, so the
revision was given its own design review before it was built (Table 5).

Review of the LDO schematic
---------------------------

The LDO schematic of commit 4a299c0 was reviewed against the plan, its
review, the locked limits, the sizing script, the benches and the LDO
schematic document. The short ngspice runs made during that review are not
kept. The figures in Table 3 come from the cases of python3
studies/miller/run.py, named in each row, on a copy of the schematic at
commit 4a299c0. A case that drops a device from the copy shows the finding on
the schematic as it was before its fix. None of the departures from the plan
changes the architecture: the cascodes in the amplifier, the resistor tail of
the bias amplifier and the single fast-set tail device are details inside
their blocks, and the boost and the output pull-down are missing blocks, not
different ones.

.. list-table:: Table 3. Findings of the LDO schematic review
   :header-rows: 1
   :widths: 5 35 10 35 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Status
   * - Q1
     - The bias loop oscillates at ss, -40 C, 2.7 V after a 1 mV step on
       VREF, with a period of 0.173 us and 40 mV peak to peak on PB 14 to
       19 us after the step (case bias_kick_no_cb, without C_B).
     - high
     - C_B of 5 pF from the PMOS bias gate to VIN. tests/test_bias_loop.py
       opens the loop in a copy of the schematic and requires 45 degrees at
       four corners, and fails without C_B.
     - fixed
   * - Q2
     - The boost and the output pull-down are missing, so a 0 to 2 mA step
       droops VOUT to 0.665 V (case load_step_tt).
     - high
     - They come with the transient part, with the step and duty benches.
     - closed. The boost is C_R into the load cascode. load_step, duty_low
       and duty_high are met on the extracted netlist, and no output
       pull-down was needed (Table 5, S5).
   * - Q3
     - VOUT floats to 3.30 V at tt, 3.3 V while EN is low (case
       enable_low_no_pull_down, without the pull-down).
     - medium
     - An NMOS pull-down on VOUT driven by the inverted EN, which holds
       VOUT at 69 nV (case enable_low).
     - fixed
   * - Q4
     - With EN tied to VIN during a 10 us VIN ramp, VOUT overshoots to
       2.70 V at tt, 27 C with a 10 uA load, with FAST_SET asserted or not
       (cases power_up and power_up_fast_set).
     - medium
     - EN is asserted after VIN is good, as in the plan's enable sequence.
       VOUT then peaks at 1.2016 V (case enable_step). The LDO schematic
       document states the order.
     - documented
   * - Q5
     - If VREF leads VIN, C_F charges through the PMOS half of the fast-set
       gate.
     - low
     - VREF must not lead VIN. The LDO schematic document states it.
     - documented
   * - Q6
     - While FAST_SET is asserted, VOUT sits 1.05 percent high at ff,
       125 C, 3.6 V, 10 uA (case fast_set_dc).
     - low
     - Only during the pre-charge. The settle bench measures settling after
       FAST_SET is released, and the schematic meets the settling row.
     - closed. settling reads 34.1 us on the extracted netlist.
   * - Q7
     - C_OUT was 16 units of 65 um by 65 um, 101.4 pF at 1.5 fF/um2, over
       the plan's 100 pF.
     - low
     - The sizing script now rounds the unit side down, to 64.5 um.
     - fixed
   * - Q8
     - The psrr bench held EN at a clean level while VIN carried the ripple.
     - low
     - EN follows VIN in the bench.
     - fixed
   * - Q9
     - No settle, step or duty bench exists, and the existing benches cannot
       see an oscillation.
     - medium
     - The settle, step and duty benches exist, and the step bench prints
       the late peak-to-peak VOUT of each plateau for the step_ripple row.
     - closed. settling, load_step, duty_low, duty_high and step_ripple are
       met on the extracted netlist.

Review of the primitives and the LDO schematic
----------------------------------------------

The primitives and the LDO schematic were read and run at review, and cells
were generated at parameter sets that no test of the project used. Each
finding below is a repair with a test that fails on the code before the repair
and passes after it. A case that still fails stays in as a strict xfail and a
legrid:miss row of the pending list.

.. list-table:: Table 4. Repairs from the review of the primitives and the LDO schematic
   :header-rows: 1
   :widths: 14 30 30 26

   * - Item
     - Failing case
     - Repair
     - Test
   * - Guard ring for LVS
     - guard_ring_small held no device, so signoff's lvs refused it and the
       primitives run stayed open.
     - guard_ring_small is one sg13_hv_pmos (1u / 1u) in its well ring (W)
       inside the substrate ring (B), drawn by the MOS array generator.
       ``signoff run signoff/primitives.toml`` passes drc, lvs and pex on all
       ten cells.
     - lvs item guard_ring_small; tests/test_netlist.py
       test_guard_ring_small_holds_one_pmos_on_its_well
   * - Ring ports, W against B
     - With the W and B labels exchanged on the built cell, the ring-port
       check and ``make check`` passed.
     - legrid/checks/ring_ports.py requires W on a closed ntap ring in NWell
       and B on a closed ptap ring (pSD, outside NWell) around it. ``make
       check`` runs it on both ring cells.
     - tests/test_ring_ports.py test_broken_rings_fail (swapped, no pSD, no
       NWell, apart, empty), test_foreign_cell_fails,
       test_roles_given_the_other_way_round_fail
   * - Own checks on an empty cell
     - An empty GDS cell named cap_array_small gave ``checks: PASS``.
     - Every own check fails on a cell with no shapes, or with shapes only on
       layers that the kit does not define. The guard-ring check names the
       tie and device layers that a required ring lacks.
     - tests/test_checks.py test_cell_that_no_check_can_judge,
       test_cell_without_ring_layers
   * - Missing check cases
     - No case had a well-ring gap, a PMOS outside its ring, a ring without
       contact, contacts outside Metal1, lines at exactly 300 nm (Metal1) and
       390 nm (Metal2), or the M1.f, M4 and M5 rules.
     - The cases were added. A notch of 235 nm between a wide and a narrow arm
       of one Metal2 polygon passed the wide-metal check and failed M2.e in
       the kit's deck, so the check now measures as the deck does (Euclidian,
       with a least projection).
     - tests/test_checks.py test_guard_ring, test_wide_space,
       test_wide_space_width_threshold, test_against_kit_deck (each case
       also compared with the kit's deck)
   * - Gate length off the 5 nm grid
     - The PCell rounded the length down, so layout and netlist differed by up
       to 4 nm and DRC and LVS passed.
     - ``check_size`` refuses a w or l off the kit's grid, naming the
       parameter, before anything is drawn.
     - tests/test_sizes.py test_refused
   * - Odd fingers at a length ending in 5 nm
     - The cell was refused with a message about the 10 nm grid that named no
       parameter.
     - The units are placed at a pitch 5 nm shorter than their width, so the
       neighbours overlap by 5 nm in their margin. Gate contacts and vias are
       held to the 10 nm grid.
     - tests/test_errors.py test_odd_fingers_with_a_length_on_5_nm_are_placed,
       tests/test_spec_cell.py test_odd_fingers_end_to_end
   * - Fractions of a nanometre
     - 3301.3 nm became 3301 nm, and 0.2 given in microns became 0 nm.
     - A size that is not a whole number of nanometres is refused.
     - tests/test_sizes.py test_refused
   * - Spec keys
     - A missing or unknown key, text for a number, ports or rows as one
       string, or a unit on nets that are not ports gave a traceback or a
       netlist with wrong nets.
     - ``MosArray.from_spec`` refuses each with a LegridError that names the
       key, and nothing is written.
     - tests/test_errors.py test_spec_fault_draws_nothing,
       tests/test_netlist.py test_spec_fault_writes_no_netlist, test_spec_keys
   * - Netlist of a refused spec
     - ``MosArray.netlist()`` wrote a netlist for a finger too narrow for its
       tracks.
     - ``MosArray.check()`` holds the size and track checks, and both the
       netlist and the layout run it.
     - tests/test_netlist.py test_track_room_at_the_edge
   * - Placement off the 10 nm grid
     - An instance placed at 1.3 nm was written at 1 nm.
     - ``export.to_layout`` refuses an instance or via off the 10 nm grid and a
       shape off the 5 nm grid. laygo2 cuts a placement to whole nanometres
       when it is assigned, so 10.3 nm reaches the exporter as 10 nm and is
       placed.
     - tests/test_export.py test_placement_grid_on_export; the 10.3 nm case
       is the strict xfail test_fraction_on_the_grid_is_refused
       (legrid:miss:export_truncated_placement)
   * - New cells
     - A new cell could not be checked without editing the ring table, and
       its netlist had no documented command.
     - ``make cell SPEC=FILE RINGS=FILE`` writes the layout and the netlist
       and runs the own checks with the cell's own ring table. README.md,
       section New cells from a spec, gives the steps, and
       tests/cases/mirror_example.json is the example.
     - tests/test_spec_cell.py test_example_end_to_end,
       test_example_needs_its_own_ring_table
   * - Loop bench
     - A stand-in with a pole at 1 kHz and a Q of 30 at 10 MHz, which is
       unstable, was read as stable, because the bench took the margin at
       the first crossing only. The bias-loop deck read the same way.
     - benches/loop.sp prints the least margin over every 0 dB crossing, and
       a margin of zero or less where the gain is above 0 dB at a phase lag of
       180 degrees. The bias-loop test runs the same deck.
     - tests/test_loop_bench.py test_peak_past_the_crossing_fails,
       test_least_of_two_crossings, test_no_crossing_fails;
       tests/test_bias_loop.py test_bias_loop_bench_on_a_stand_in
   * - Headroom bench
     - No row or test ran it.
     - Five rows of the project's own in signoff/ldo.toml, each limit the
       worst saturation voltage plus 0.1 V. headroom_top is missed on the
       schematic at zero load and 125 C, and its pending row gives the figure.
     - tests/test_headroom_bench.py
   * - Template test
     - w and l swapped in the templates still passed.
     - The templates' boxes and pins are compared with figures computed from
       the kit's rule values.
     - tests/test_templates.py test_boxes_and_pins_follow_the_rules,
       test_swapped_w_and_l_is_caught
   * - Sizing script
     - Only some instances were printed, so XMoff at w=9u passed.
     - scripts/sizing.py prints every instance, the fixed ones with the reason
       for their size, and ``--check`` fails on an instance that is missing,
       extra or different.
     - tests/test_sizing.py test_fixed_switch_is_checked,
       test_extra_instance_is_found
   * - Device limits in the schematic
     - Fingers of 27.5, 14.5 and 13 um and a 15 pF cap_cmim in
       cells/ldo.spice before commit be2296c were over the kit's 10 um and
       8 pF.
     - The fingers are split with ng, and C_C into units of at most 8 pF.
     - tests/test_schematic_sizes.py test_every_device_is_within_the_kit,
       test_device_past_a_limit_fails
   * - Figures in the documents
     - Figures came from decks outside the repository, C_C was given as
       5.4 pF beside a 15 pF schematic, the README named one sign-off run of
       two, and ``make signoff`` laid every cell out again.
     - studies/cap_dummy_row and studies/miller repeat the quoted runs, the
       variant figures that were not kept are taken out, and the layouts and
       netlists are file targets.
     - tests/test_studies.py; ``python3 studies/miller/run.py`` and
       ``studies/cap_dummy_row/run.sh``
   * - Guard-ring fault
     - No planted fault showed that the guard-ring check catches a missing
       ring.
     - tests/faults/guard_ring_deleted.patch skips the bulk ring of
       mirror_large in the MOS array generator, and the [[fault]] entry of
       signoff/primitives.toml runs ``make check``, which fails with
       "substrate rings: 0 found, 1 required by the ring table".
     - faults item guard_ring_deleted of ``signoff run
       signoff/primitives.toml``

Design review of the revised compensation
-----------------------------------------

The plan was revised to take C_C to the source of the output-side cascode,
with C_M and R_M from VOUT to the pass gate, a decoupled cascode gate, a bias
start-up and a transient boost still to be designed. The revision was
reviewed from the plan, the limits, the studied schematic and the open
issues, and the review is recorded in the document Design review of the
Legrid plan, section Review of the revised compensation (second round). Its
findings are S1 to S5 there and below. The figures in the fix column come
from ``signoff run signoff/ldo.toml`` on the schematic of commit 6f85d4d, and
from the studies named in each row.

.. list-table:: Table 5. Findings of the design review of the revised compensation
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the schematic
     - Test or run that covers it, and status
   * - S1
     - C_C of 15 pF into the cascode node gave four times the margin that
       10 uA needs, so C_C at a quarter still met the phase_margin row and
       the comp_cap_quarter fault would pass.
     - high
     - C_C is 5.05 pF in four units of 29 um, sized for the 10 uA margin:
       at least 66.0 degrees from 10 uA to 2 mA, 45.7 degrees at zero load.
       Units of 28 um gave 63.1 and 43.2 degrees, and with one unit of four
       the margin falls to 24.1 degrees (studies/ldo_compensation/run.sh, on
       copies of commit 13d22a9).
     - The comp_cap_quarter fault, caught by the phase_margin row. With the
       boost, C_R also feeds VOUT into a cascode source, and C_C alone at a
       quarter keeps 58.5 degrees (studies/ldo_boost/run.sh, cc_quarter), so
       the fault quarters C_C and C_R together, which reads 25.6 degrees on
       the extracted netlist (LDO layout document, Faults). C_C alone is the
       listed miss legrid:miss:cc_quarter_alone. Closed.
   * - S2
     - With the fast-set switch open a pulsed run found no settling time, and
       a void run is no catch.
     - high
     - benches/settle.sp prints the time of the last excursion beyond
       1 percent, or the run's length when VOUT never settles.
     - tests/test_settle_bench.py test_never_settling_prints_the_run_length;
       the fast_set_open fault, caught by the settling row on the schematic.
       Closed.
   * - S3
     - CI time undercounted the transients, timed at one corner only.
     - medium
     - scripts/ci_time.py times every run of every bench at every corner,
       and the CI time document keeps the table and the sum.
     - The CI time document, with every run of every bench timed on the
       extracted netlist of commit 1220af0. Closed.
   * - S4
     - The quiescent budget broke its own gate with the boost, and the
       start-up drew 0.27 to 0.52 uA while EN was low.
     - medium
     - The tail has ten master units, not thirteen, so the schematic draws
       13.8 uA at tt and 23.2 uA at ff, 125 C, 3.6 V with bcs resistors, and
       the boost can have about 3.2 uA at rest. The start-up device XMsu is
       in series with XMse, which EN switches.
     - The quiescent row on the schematic; tests/test_startup.py
       test_startup_draws_nothing_with_enable_low (at most 1 nA at ff,
       125 C, 3.6 V, bcs) and test_operating_point_leaves_the_zero_current_state.
       Closed.
   * - S5
     - The release drain was misjudged by a factor of 1000: 13 uA into 100 pF
       is 0.13 V/us, so duty_high is set by the peak during the 1 us release
       edge.
     - medium
     - The duty windows start at the falling edge of each burst. The boost
       and any output pull-down are sized against that peak.
     - The duty bench and the step bench's release half. duty_high, which
       holds the peak during the release edge, reads 1.2304 V on the
       extracted netlist, so no output pull-down was added. Closed.

Review of the load-step boost
-----------------------------

The boost (C_R from VOUT into the source of a PMOS cascode under the load
mirror, C_X with R_X from VIN into D2 to cancel the ripple that C_R carries,
the pass device at 150u, a tail of twelve units) was reviewed on the schematic
of commit b205733, with short ngspice runs that are not kept. The revision
builds the boost that the plan's stability section asks for inside the
existing blocks, so the architecture is unchanged. No finding is high. The
figures below are those of studies/ldo_enable and studies/ldo_load_cascode,
which repeat the cases of B1 to B4 on the schematic of commit 6bb74d7, and of
the other runs named in each row.

.. list-table:: Table 6. Findings of the review of the load-step boost
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Suggested fix
     - Status
   * - B1
     - With EN tied to VIN while VIN rises in 100 us, VOUT follows VIN
       before the amplifier takes hold and peaks at 1.324 V at ff, 125 C,
       3.6 V (studies/ldo_enable, powerup.sp), above the 1.32 V of the
       project's vout_peak row, which judges only the settle bench.
     - medium
     - Hold the pass gate at VIN until the bias and VCP are up, and add the
       case to the vout_peak row. The plan's enable sequence raises EN after
       VIN is good, which the settle bench follows.
     - open
   * - B2
     - At zero load, ff, 125 C, 3.6 V, the load cascode XMpc2 has only
       0.116 V across it and the loop gain falls to 68.5 dB, against
       78.4 dB at 10 uA (studies/ldo_load_cascode). The same stack sets the
       headroom_top miss.
     - medium
     - Raise the pass device's VSG at zero load (a larger minimum load), or
       restate the pass-gate range for a cascoded load.
     - open (pending row ldo:spec:headroom_top)
   * - B3
     - The EN-low .op does not converge at ff, -40 C, 3.6 V and reports a
       false supply current of -10.04 uA, while 2 ms into EN low a transient
       gives 2.51 nA (studies/ldo_enable). tests/test_startup.py checks EN
       low only at ff, 125 C.
     - low
     - Park the floating nodes while EN is low, or check EN low by a
       transient.
     - open
   * - B4
     - VCP floats while EN is low (2.23 V at ss, -40 C, 2.7 V, 2 ms after EN
       falls). Raised again after 1 ms with C_F charged, EN brings VOUT to a
       peak of 1.2166 V (studies/ldo_enable).
     - low
     - Park VCP with the other bias nodes.
     - open
   * - B5
     - C_X with R_X costs some zero-load margin and noise, and without it
       PSRR falls to 19.8 dB (studies/ldo_boost, no_cancel.patch, the first
       boost attempt). The costs in margin and noise were taken from runs
       that are not kept.
     - low
     - Keep C_X, and match it to C_R in the layout.
     - closed. C_X and C_R are adjacent arrays of the same units in one
       orientation (Table 7, L8).
   * - B6
     - The plan's budget and block tables still give a tail of thirteen units,
       a boost of 1.1 uA mirrored with gain and an output pull-down. The
       schematic has twelve tail units, a 0.8 uA VCP branch and no pull-down,
       and draws 16.2 uA at tt and 27.2 uA at ff, 125 C, 3.6 V (``signoff
       run signoff/ldo.toml`` on commit f35d0ab, LDO schematic document).
     - low
     - Bring the plan's tables up to date. The plan is not kept in this
       repository.
     - open

Review of the LDO layout
------------------------

The top cell drawn from the primitive generators, the schematic changes that it needed (1 um switch fingers,
resistor segments, the pass device in five units), the move of the faults onto the layout and the rows after
extraction were reviewed on commit 4afb9c0, from the plan, the limits, the diff from commit dd54eff and the
extracted netlist, with single-thread ngspice runs of the filter and psrr decks on the extracted netlist and on
altered copies of it and of the schematic, and KLayout scripts on the built layout. Those runs are not kept.
studies/ldo_vref repeats the reference feed-through of L1 and L2, and studies/ldo_layout/vout_path.py the drop of
L11, on the layout and schematic of commit 6bb74d7. Figures of the layout of commit 4afb9c0 that no kept run
repeats are not given. No finding is must-fix. The findings are numbered L1 to L15 here, to keep them apart from
the plan review's R1 to R10. The status gives what was changed on commit f4a4878 and later.

.. list-table:: Table 7. Findings of the review of the LDO layout
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Suggested fix
     - Status
   * - L1
     - The bias amplifier (XMb2) and the start-up (XMsu) take VREF before the filter, so VREF noise reaches the
       master current and the output around R_F and C_F. On the schematic at tt, VREF to VOUT at 100 kHz is
       -36.2 dB, and -48.0 dB with both gates on a quiet 1.2 V source (studies/ldo_vref). The noise row runs with
       a noiseless reference and cannot see it.
     - should-fix
     - Bias from VF or from a tap of R_F with its own capacitor, and add a case with a noisy reference.
     - open. VF is at 0 V when EN rises, so a bias taken from VF would hold the tail off during the fast start.
       A filtered tap needs its own settling case.
   * - L2
     - The VF bus ran along the channel between the VCP and VREF buses and coupled to both, so the extracted
       netlist let more of VREF through to VOUT at 100 kHz than the schematic.
     - should-fix
     - Place the input pair beside C_F and R_F, or shield VF.
     - fixed. The fast-set gate and the input pair sit under C_F and R_F, and VF is the lowest bus of the
       channel, with BT as its only neighbour. VREF to VOUT at 100 kHz reads -36.4 dB on the extracted netlist
       against -36.2 dB on the schematic (studies/ldo_vref).
   * - L3
     - layout/ldo.py derated the kit's 105 C current densities to a quarter (n = 1), the layout document to a
       half (n = 2).
     - should-fix
     - Choose one assumption and give its source.
     - fixed. Both take half (Black, 0.9 eV, n = 2), and the supply wires are drawn at twice what that needs.
   * - L4
     - The own wide-metal check found no pair between two lines that are both wide, so two wide lines closer than
       the rule passed it.
     - should-fix
     - Add the wide part's own space check, with a test of two wide lines.
     - fixed, with the cases m2_both_wide_past and m2_both_wide_inside of tests/test_checks.py (0.4 um lines
       0.235 and 0.245 um apart). The kit's deck has the same gap, which is listed as
       legrid:miss:wide_space_kit_deck.
   * - L5
     - Nothing is placed under the MIM, which the plan asks for. The block is 257,279 um2 against the stretch
       row's 80,000 um2 (area figure of signoff's lvs check).
     - should-fix
     - Place the lower row and R_F under the capacitors.
     - open. The MIM alone is 99,557 um2, so the stretch row stays missed with any floorplan of these
       capacitors (LDO layout document, Area).
   * - L6
     - The MIM of the regulator, 99,557 um2 (LDO layout document, Area), is 57 percent of the kit's recommended
       total for a chip (rule MIM.gR of the kit's layout rules, 174,800 um2).
     - note
     - Carry it in the plan's budget.
     - open. The plan is not kept in this repository.
   * - L7
     - The PMOS mirror load was drawn as one unit each, side by side, and the bias pair as one unit a row.
     - should-fix
     - Interdigitate the load.
     - fixed for the load (ten units of 5.78 um, LRRLLRRLLR). The bias pair stays one unit a row, because a
       1 um finger holds only two Metal2 tracks.
   * - L8
     - C_X and C_R are a matched pair, while the document said that no capacitor is matched.
     - note
     - Draw them side by side in one orientation and say so.
     - fixed. They are adjacent arrays of the same units in the same orientation, and the document says why.
   * - L9
     - The Metal5 bottom plates of C_C, C_R, C_X and C_M were on D2, P2, CX and CM.
     - note
     - Turn the plates over.
     - fixed. Those bottom plates are on VOUT and VIN, in the generator and the schematic.
   * - L10
     - Every tie ring reached its bus through one cut a level and a 0.29 um stub, the pass device's well ring
       among them.
     - should-fix
     - Join the pass ring with wide metal and use at least two cuts on every ring stack.
     - fixed in part. Every ring stack has 2 by 2 cuts and a 0.8 um stub.
   * - L11
     - The extracted wiring between the pass drains and the VOUT label drops several millivolts at 2 mA, so FB
       must be joined at the label. On the layout of commit 6bb74d7 the drains sit 4.35 Ohm above the label on
       average (studies/ldo_layout/vout_path.py).
     - note
     - Say so in the port table.
     - fixed in the LDO layout document.
   * - L12
     - The fault figures in the layout document came from older patches.
     - should-fix
     - Rerun the faults on the present patches.
     - fixed. The document quotes the run on the final commit.
   * - L13
     - comp_cap_quarter also quarters C_R, which is the release boost and not compensation.
     - note
     - Resize C_C, or say what the fault cuts.
     - open. C_C alone at a quarter keeps a margin over 45 degrees (legrid:miss:cc_quarter_alone), and the
       fault's patch and the layout document say that it cuts both.
   * - L14
     - The fast-set gate's dummies were tied to VF, behind the 8.6 MOhm of R_F.
     - note
     - Swap the gate's drain and source.
     - fixed. The dummies are on VREF.
   * - L15
     - The vout_mismatch figures of the layout document differed from those of the sign-off report of the same
       run.
     - note
     - Correct the figure.
     - fixed. The layout document quotes the report of ``signoff run signoff/ldo.toml`` on commit 1220af0.

Review of the fault draw and the line steps
-------------------------------------------

A review of commit 2a32714 drew four faults at random from twelve (seed 20261225), ran line steps on the extracted
netlist and read the headroom rows. The failing case column of Table 8 gives that review's figures, which are not
runs of the project. The table holds the cases of output impedance, line steps and supply rejection. The runs named
in the other columns are benches of the project on commit 23cb135, and the study studies/ldo_line_step on commit
b5092b2. The faults check of a whole ``signoff run signoff/ldo.toml`` has not been run on either commit.

.. list-table:: Table 8. Output impedance, line steps and supply rejection in the review of commit 2a32714
   :header-rows: 1
   :widths: 6 28 24 30 12

   * - Case
     - Failing case
     - Fix
     - Test or run that covers it
     - Status
   * - D1
     - R_M opened (C_M's branch gone) passed every binding row and improved the load step (70.0 mV against
       83.3 mV on the schematic), while the peak output impedance rose from 186 to 504 Ohm at ss, 125 C, 2 mA,
       and a 10 ns load step rang at about 23 MHz with a Q near 8. The loop bench opens only the regulation loop,
       and the 100 ns edges of the step bench do not excite that mode.
     - The zout bench (an AC current into VOUT from 1 kHz to 100 MHz at 200 uA and 2 mA) with the row zout
       (at most 300 Ohm), and the fault rm_open, which leaves C_M and R_M out of the layout generator and the
       schematic.
     - ``signoff sim signoff/ldo.toml zout``: 128.1 to 219.4 Ohm on the extracted netlist, 148.7 to 254.6 Ohm on
       the schematic. With rm_open on a copy, 416.4 Ohm (ss, -40 C, 200 uA) at 9 of 12 points over the limit
       (LDO layout document, Faults). tests/test_fault_survivors.py
       test_opened_r_m_fails_the_output_impedance_only on the schematic, tests/test_zout_bench.py.
     - closed
   * - D2
     - A VIN step between 2.7 and 3.6 V in 1 us moved VOUT by 90 to 98 mV at ss, -40 C (1.122 to 1.298 V) at
       every load, and by 33 to 41 mV at tt. 10 us edges gave 4 mV. A coin cell under a radio burst drops a few
       hundred millivolts in about a microsecond.
     - The line_step bench with the row line_step (VOUT within 36 mV of 1.2 V while VIN steps from 3.3 to 3.0 V
       and back with 1 us edges, at 10 uA and 2 mA), and the full-range figures in the LDO schematic document.
     - ``studies/ldo_line_step/run.sh``: the row's points read 4.88 to 13.94 mV on the extracted netlist and 7.26
       to 16.46 mV on the schematic. Between 3.6 and 2.7 V on the schematic, up to 90.7 mV with 1 us edges
       (ss, -40 C, 1.1102 to 1.2907 V), 7 of 12 points over 36 mV, and at most 5.9 mV with 10 us edges (LDO
       schematic document, Line steps). tests/test_line_step_bench.py.
     - closed. The row carries a reason for ignoring the corner's supply, and its bench runs in the sign-off
       (4.96 to 16.07 mV on the extracted netlist of commit b18fff5). The full-range step is a study, not a row.
   * - D3
     - PSRR at 100 kHz was met with 37.5 dB at worst, but its row is a stretch row and gates nothing, so a fault
       that hurts only the supply rejection survived. The cascode-gate fault dropped it to 13.4 dB, and C_X
       missing gave 19.8 dB in an earlier study.
     - The row psrr_held (the same figure, at least 30 dB, binding), and the fault cx_open, which leaves C_X and
       R_X out of the layout generator and the schematic.
     - ``signoff sim signoff/ldo.toml psrr`` at the row's points: 37.5 dB at worst on the extracted netlist. With
       cx_open on a copy, 19.7 dB (ss, -40 C, 2.7 V, 2 mA), every one of 36 points under 30 dB (LDO layout
       document, Faults). tests/test_fault_survivors.py test_missing_c_x_fails_the_supply_rejection_only on the
       schematic.
     - closed
   * - D4
     - headroom_top was missed at 8 of 18 points (0.331 V against 0.59 V at ff, 125 C, zero load). Each decade of pass
       current adds only about 90 mV of VSG at 125 C.
     - Attempts on the schematic (studies/ldo_headroom_top): a minimum load of six master units (0.354 V), four
       pass units (0.343 V), one pass unit (0.431 V), a level shift of VREF / 4 between the amplifier output and the
       pass gate alone (0.627 V, headroom_bottom falls to 0.067 V), and the level shift with a lower VC and a sixth
       pass unit (0.617 V, every other row met on the schematic of commit 3e263b0).
     - ``studies/ldo_headroom_top/run.sh`` on commit 3e263b0. The level shift is not yet in the layout, and its
       load step keeps 8.7 mV to the limit on the schematic, less than extraction added before.
     - open (pending row ldo:spec:headroom_top). An attempt meets the row on the schematic, so the row is not
       marked out of reach; the level shift must be drawn and run after extraction first.
   * - D5
     - The crossings that the ranges allow had never been run.
     - Each block's shortest bench at sf and fs at -40 and 125 C, ss with bcs passives at -40 C and ff with wcs
       passives at 125 C (studies/crossings).
     - ``studies/crossings/run.sh primitives`` on commit a96e6f9 (every row met) and ``studies/crossings/run.sh ldo``
       on commit a96e6f9, repeated on the working tree that followed commit 77601b7 with the lockout's layout (headroom_bottom missed at ss with bcs passives, -40 C, 2 mA, 0.255 V, and headroom_top at four of six crossings). Primitives document and LDO layout document, Crossings.
     - closed: recorded; the two misses stand as legrid:miss:ldo_crossings, not mended

Review of the power-up, the disabled state, the reference path and the pre-charge window
-----------------------------------------------------------------------------------------

The same review of commit 2a32714 ran the extracted netlist through a power-up with EN tied to VIN, a disabled state
and a re-enable, and read the schematic. The failing case column of Table 9 gives that review's figures, which are
not runs of the project. The runs in the other columns are ``signoff run signoff/ldo.toml`` on commit b18fff5, the
studies named in each row on the commits they name, and the tests named there.

.. list-table:: Table 9. Power-up, disabled state, reference path and pre-charge window in the review of commit 2a32714
   :header-rows: 1
   :widths: 6 28 24 30 12

   * - Case
     - Failing case
     - Fix
     - Test or run that covers it
     - Status
   * - E1
     - With EN tied to VIN and VIN ramped from 0 to 3.3 V in 10 us or 1 us, VOUT peaked at 3.11 to 3.16 V on the
       extracted netlist and stayed above 1.236 V for 15 to 24 us. With FAST_SET held low it peaked at 2.81 V. A
       100 us ramp peaked at 1.32 V on the schematic at ff, 125 C.
     - A VIN-good lockout (a divider of rhigh, a comparator of HV devices and hysteresis) that holds ENI low, so the
       pass gate sits at VIN and VOUT at VSS until VIN passes 2.02 to 2.24 V. The row powerup_peak (VOUT at most
       1.32 V with VIN ramps of 1 us, 10 us and 1 ms, EN tied to VIN, FAST_SET pulsed and held low).
     - The powerup bench: on the extracted netlist of commit b18fff5, every deck that ``signoff run`` wrote, run again under reltol 1e-5, gave 1.2039 to 1.2327 V (ff, -40 C highest), and settling from VIN reaching 2.7 V of 20.5 to 23.0 us. In the sign-off run itself (reltol 1e-4) one of the six points stopped on a timestep too small where the lockout releases (LDO layout document, Rows after extraction). The powerup bench also prints the settling from VIN reaching 2.7 V.
       ``studies/ldo_lockout/run.sh``: thresholds (LDO schematic document, Lockout and the disabled state).
       tests/test_powerup_bench.py.
     - open. The row is met where its runs finish, but runs where the regulator starts (the lockout's release or an
       EN start) stop now and then on a timestep too small (LDO layout document, Rows after extraction), and a
       clean-clone .ci/run on commit ceb3459 failed on one such stop in the settle bench. studies/ldo_release_hazard:
       2 of 72 pulsed settle starts on the extracted netlist at ff, -40 C, 2.7 V stopped under KLU and 1 of 72
       under the default solver, and no solver setting, model switch or circuit edit tried there removed the stops.
   * - E2
     - With EN low the operating point did not converge at ff, -40 C, 3.6 V or ss, -40 C, because many nodes float,
       and ngspice's transient fallback reported -10 uA. VC floated on C_V and the re-enable peak followed it
       (1.245 V after 1 ms off and 1.254 V after 10 ms at ff, 125 C).
     - VC, VCP, NB1, BTE, O1 and D2 are parked at VIN while ENI is low, and XMv3 opens VC's diode stack. The row
       off_current (at most 100 nA, 2 ms after EN falls).
     - ``studies/ldo_enable/run.sh`` on commit a29a659 (reenable on the present deck): the operating point with EN low converges at ff, -40 and 125 C,
       3.6 V and ss, -40 C, 2.7 V without the fallback, drawing 0.3 pA to 20 nA, and the re-enable after 1 ms off
       peaks at 1.1997 V (ss, -40 C, 2.7 V, schematic). The off bench: 0.086 to 17.7 nA after extraction (ff, 125 C highest).
     - closed
   * - E3
     - With the minimum load removed the quiescent bench printed -0.43 uA and met its row, and the settle bench's
       operating point came from ngspice's transient fallback.
     - Every bench that starts from an operating point turns the fallback off (``optran 1 1 1 0 0 0``) and fails
       when VOUT at its operating point is outside 1.1 to 1.3 V (benches/op_check.py). The settle bench starts
       its transients cold with ``uic`` and needs no operating point with EN low.
     - tests/test_op_check.py: the quiescent bench without the minimum load fails at tt, 27 C and ff, -40 C,
       every guarded bench fails on a stand-in that only the fallback solves, and the settle bench passes on the
       schematic. In the run on commit b18fff5 no run of a guarded bench was voided.
     - closed
   * - E4
     - The bias loop took VREF before the filter, so VREF reached VOUT at 100 kHz at -36.2 dB (tt), -32.9 dB (ss)
       and -39.6 dB (ff), against -47.7 to -48.6 dB through VF.
     - XMb2 is gated from VF. The filter bench prints vref_rejection_db_100k (VOUT/VREF) next to filter_db_100k
       (VF/VREF). tests/test_startup.py sets the initial voltage of C_F's internal nodes.
     - The filter bench in the run on commit b18fff5: VOUT/VREF at 100 kHz is -41.6 to -49.1 dB and VF/VREF -42.2 to -53.1 dB after extraction, so VREF reaches VOUT within 0.6 to 4.1 dB of the filter's own figure (6 to 16 dB more before).
     - closed
   * - E5
     - At ss, -40 C, 2.7 V VOUT reached 10 percent 22.2 us after EN, after FAST_SET had fallen at 21 us, because PB
       slewed at about 64 mV/us on C_B while the bias started.
     - C_K from ENB to PB kicks PB down when ENB falls, and XMsu is 4u/1u. The settle bench prints t90_us and
       fast_margin_us, the time by which VOUT reaches 90 percent before FAST_SET falls.
     - The settle bench in the run on commit b18fff5: t90_us 3.8 to 14.0 us and fast_margin_us 6.0 to 16.2 us after extraction, settling 20.4 to 20.6 us.
     - closed
