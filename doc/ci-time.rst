CI time
=======

A CI run calls ``make test``, which builds the layouts and netlists, runs the own checks and the tests, and then
starts both sign-off runs together. The whole run must end within 60 minutes on a two-core machine. Every ngspice
run has one thread, so signoff spreads its runs over the cores one run per core. Since the layout exists, every row
of the ldo specification is measured on the netlist that Magic extracts from build/gds/ldo.gds with wire
resistance and capacitance, which has about 1000 nodes against about 50 on the schematic.

Method
------

The bench figures come from two commands in the project's root:

.. code-block:: sh

   taskset -c 0-3 signoff run signoff/ldo.toml
   python3 scripts/ci_time.py build/signoff/ldo/spec --scratch build/ci_time --cores 4,5 --detail settle,step,duty

The first leaves each run's deck and extracted netlist under build/signoff/ldo/spec/BENCH/RUN. The second runs each
of those decks again in ngspice, pinned to one of the given cores with one run per core at a time, and prints the
CPU time of every run (user plus system, read by /usr/bin/time), the sum for each bench and the time on two cores
when the longest runs are placed first. A run that fails, prints no figure or passes its time limit stops the script
with an error. Every table below is printed by scripts/ci_time.py.

The figures were taken on commit 1220af0 (the spec folder of that run was copied aside and timed on cores 4 and 5
while nothing else ran there). The machine has 8 cores (AMD EPYC). The tools were ngspice-45 and signoff 1.6c.

Runs
----

Each settle run is an operating point and two transients, 100 us with FAST_SET pulsed (step at most 100 ns) and
3 ms with FAST_SET held low (reltol 1e-4). Each step run is one transient of 102.2 us, and each duty run one
transient of 3.01 ms. The operating-point benches start from a .nodeset near the EN-high solution, which spares the
gmin stepping that ngspice otherwise falls back on with the extracted netlist (4 s for a dc run without it, against
0.6 to 1.3 s with it).

.. list-table:: Runs of the settle bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 67.59
   * - ff_temp_-40_vdd_3.6
     - 65.65
   * - ff_temp_125_vdd_2.7
     - 35.76
   * - ff_temp_125_vdd_3.6
     - 35.60
   * - ss_temp_-40_vdd_2.7
     - 71.96
   * - ss_temp_-40_vdd_3.6
     - 71.49
   * - ss_temp_125_vdd_2.7
     - 29.79
   * - ss_temp_125_vdd_3.6
     - 30.76
   * - tt_temp_-40_vdd_2.7
     - 79.27
   * - tt_temp_-40_vdd_3.6
     - 80.20
   * - tt_temp_125_vdd_2.7
     - 33.56
   * - tt_temp_125_vdd_3.6
     - 33.37

.. list-table:: Runs of the step bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 28.14
   * - ff_temp_-40_vdd_3.6
     - 28.32
   * - ff_temp_125_vdd_2.7
     - 28.71
   * - ff_temp_125_vdd_3.6
     - 27.62
   * - ff_temp_27_vdd_2.7
     - 28.30
   * - ff_temp_27_vdd_3.6
     - 26.70
   * - ss_temp_-40_vdd_2.7
     - 27.52
   * - ss_temp_-40_vdd_3.6
     - 26.11
   * - ss_temp_125_vdd_2.7
     - 27.13
   * - ss_temp_125_vdd_3.6
     - 26.62
   * - ss_temp_27_vdd_2.7
     - 26.47
   * - ss_temp_27_vdd_3.6
     - 26.56
   * - tt_temp_-40_vdd_2.7
     - 26.34
   * - tt_temp_-40_vdd_3.6
     - 27.03
   * - tt_temp_125_vdd_2.7
     - 26.90
   * - tt_temp_125_vdd_3.6
     - 26.99
   * - tt_temp_27_vdd_2.7
     - 26.28
   * - tt_temp_27_vdd_3.6
     - 28.59

.. list-table:: Runs of the duty bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 9.99
   * - ff_temp_-40_vdd_3.6
     - 8.74
   * - ff_temp_125_vdd_2.7
     - 10.92
   * - ff_temp_125_vdd_3.6
     - 10.39
   * - ss_temp_-40_vdd_2.7
     - 9.65
   * - ss_temp_-40_vdd_3.6
     - 9.73
   * - ss_temp_125_vdd_2.7
     - 10.18
   * - ss_temp_125_vdd_3.6
     - 8.72
   * - tt_temp_-40_vdd_2.7
     - 10.82
   * - tt_temp_-40_vdd_3.6
     - 9.81
   * - tt_temp_125_vdd_2.7
     - 9.89
   * - tt_temp_125_vdd_3.6
     - 8.76

.. list-table:: CPU time by bench
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
     - Longest run, s
   * - dc
     - 401
     - 342.7
     - 1.28
   * - duty
     - 12
     - 117.6
     - 10.92
   * - filter
     - 18
     - 34.9
     - 2.45
   * - headroom
     - 18
     - 19.0
     - 1.44
   * - loop
     - 72
     - 374.6
     - 6.68
   * - noise
     - 36
     - 25.6
     - 0.96
   * - psrr
     - 36
     - 46.0
     - 1.80
   * - quiescent
     - 27
     - 22.4
     - 1.06
   * - settle
     - 12
     - 635.0
     - 80.20
   * - step
     - 18
     - 490.3
     - 28.71
   * - sum
     - 650
     - 2108.1
     - 80.20

On two cores the 650 runs take 1054.1 s when the longest are placed first. The dc bench includes the 320 mismatch
samples of the vout_mismatch row. The cold settle runs are the longest: the EN-low operating point at -40 C is
reached only through ngspice's transient fallback, twice in each run.

Faults
------

The six faults of signoff/ldo.toml each rebuild the layout in a copy of the project and extract it again (about
35 s), and five of them rerun one row: fast_set_open the 12 settle runs (635 s of CPU time above), tail_halved the
18 step runs (490 s), comp_cap_quarter the 54 loop runs of phase_margin (about 280 s at the loop bench's 5.2 s a
run), mirror_doubled the 27 quiescent runs (22 s) and cascode_gate_vin the 18 headroom runs (19 s). guard_ring_deleted
runs ``make check`` only. That is about 1450 s of CPU time, or about 12 minutes on two cores, since the longest
settle runs set the end.

Whole run
---------

A clean clone of commit 1220af0 ran ``.ci/run`` with an empty HOME and CI=true under ``taskset -c 6,7``, with
nothing else on those two cores. ``make test`` took 2720 s (45.3 minutes), inside the 60 minutes allowed. Of that,
pytest took 400 s (457 passed, 4 xfailed), the primitives sign-off ended with SIGNOFF PASS, and the ldo sign-off ended
with SIGNOFF OPEN after 1280 s of spec checks and 952 s of faults, with both sign-off runs sharing the two cores.
/usr/bin/time gave 4874 s of user time for the whole run.
