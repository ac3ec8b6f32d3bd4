CI time
=======

A CI run calls ``make test``, which builds the layouts and netlists, runs the own checks and the tests, and then
starts both sign-off runs together. The whole run must end within 30 minutes on a two-core machine, so that the
receiver's benches fit within 50. Every ngspice run has one thread, so signoff spreads its runs over the cores one
run per core. Every row of the ldo specification is measured on the netlist that Magic extracts from
build/gds/ldo.gds with wire resistance and capacitance, which has about 1000 nodes against about 50 on the
schematic.

Solver
------

signoff/ldo.toml selects ngspice's KLU solver for every run (``[spice] options = "klu"``). The benches that are an
operating point and an AC or DC analysis (dc, quiescent, noise, filter, psrr and headroom) select the default
solver again with ``.options sparse`` in the deck, for two reasons. ngspice-45 has no noise analysis under KLU, and
in ``taskset -c 0,1 make signoff`` on commit 6d79d80, where these benches ran under KLU, the operating point of the
headroom bench on the cascode_gate_vin fault's netlist failed gmin and source stepping and had not left the
transient fallback after 21 minutes, when the run was stopped. With the default solver the same runs finish in the
sign-off of commit f999e67. These benches gain little from KLU (0.63 against 0.73 CPU s for a dc run in
studies/ldo_klu on commit 4fa3660). The loop, settle, step and duty benches run under KLU. Under the default solver a settle run at tt, -40 C, 3.6 V on
the extracted netlist took 80 against 33 CPU s (both decks run once on this machine, not under CI), and its cold
start still stopped now and then on a timestep too small (studies/ldo_release_hazard), so the settle transients stay
on KLU. The bench tests in tests/ run the decks on stand-ins without the configuration, so they use the default
solver.

studies/ldo_klu runs every bench at ss, 125 C, 2.7 V and the settle bench at ss, -40 C, 2.7 V twice on the extracted
netlist, once with the configuration and once with the ``[spice]`` entry removed, and compares each figure. The
figures below are from ``CORES=2,3 studies/ldo_klu/run.sh`` on commit a1f61cb.

.. list-table:: KLU against the default solver at one corner
   :header-rows: 1

   * - Bench
     - Runs
     - Default, CPU s
     - KLU, CPU s
     - Largest difference of a figure
   * - loop
     - 4
     - 18.4
     - 8.5
     - below 0.0001 percent
   * - settle, 125 C
     - 1
     - 32.4
     - 11.6
     - 0.0012 percent (speedup)
   * - settle, -40 C
     - 1
     - 70.6
     - 20.2
     - 0.052 percent (speedup), 0.048 percent (settling, 34.136 against 34.153 us)
   * - step
     - 1
     - 26.2
     - 10.4
     - below 0.0001 percent (load_step 92.673 mV in both)
   * - duty
     - 1
     - 9.5
     - 5.0
     - 0.0068 percent (duty_low)

Every figure agrees within 0.1 percent except step_ripple, which reads 0.097 uV with the default solver and
0.121 uV with KLU. That is the peak-to-peak of a quiet plateau, a numerical residue about 40,000 times below the
row's 5 mV limit, so compare.py lists it without judging it (``--floor step_ripple=0.01``). The same study on commit
4fa3660, where the operating-point benches also ran under KLU, gave the same figures for them within 0.0001
percent.

Method
------

The bench figures come from two commands in the project's root:

.. code-block:: sh

   taskset -c 0,1 make signoff
   python3 scripts/ci_time.py build/signoff/ldo/spec --scratch build/ci_time --cores 0,1 --detail settle,step,duty

The first leaves each run's deck and extracted netlist under build/signoff/ldo/spec/BENCH/RUN. The second runs each
of those decks again in ngspice, pinned to one of the given cores with one run per core at a time, and prints the
CPU time of every run (user plus system, read by /usr/bin/time), the sum for each bench and the time on two cores
when the longest runs are placed first. A run that fails, prints no figure or passes its time limit stops the script
with an error. Every table below is printed by scripts/ci_time.py.

The figures were taken on commit f999e67, whose benches, configuration and layout are those of the commits that
follow up to this document. The spec folder was copied aside and timed on cores 0 and 1 while nothing else of this
project ran there. The machine has 8 cores (AMD EPYC). The tools were ngspice-45 and signoff 1.6c.

Runs
----

Each settle run is an operating point and two transients, 100 us with FAST_SET pulsed (step at most 100 ns) and
3 ms with FAST_SET held low (reltol 1e-4). Each step run is one transient of 102.2 us, and each duty run one
transient of 3.01 ms. The operating-point benches start from a .nodeset near the EN-high solution, which spares the
gmin stepping that ngspice otherwise falls back on with the extracted netlist.

.. list-table:: Runs of the settle bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 23.38
   * - ff_temp_-40_vdd_3.6
     - 21.12
   * - ff_temp_125_vdd_2.7
     - 11.45
   * - ff_temp_125_vdd_3.6
     - 12.47
   * - ss_temp_-40_vdd_2.7
     - 21.34
   * - ss_temp_-40_vdd_3.6
     - 19.92
   * - ss_temp_125_vdd_2.7
     - 11.29
   * - ss_temp_125_vdd_3.6
     - 11.74
   * - tt_temp_-40_vdd_2.7
     - 19.63
   * - tt_temp_-40_vdd_3.6
     - 20.31
   * - tt_temp_125_vdd_2.7
     - 10.78
   * - tt_temp_125_vdd_3.6
     - 11.47

.. list-table:: Runs of the step bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 10.21
   * - ff_temp_-40_vdd_3.6
     - 10.65
   * - ff_temp_125_vdd_2.7
     - 8.61
   * - ff_temp_125_vdd_3.6
     - 9.82
   * - ff_temp_27_vdd_2.7
     - 10.39
   * - ff_temp_27_vdd_3.6
     - 11.04
   * - ss_temp_-40_vdd_2.7
     - 11.96
   * - ss_temp_-40_vdd_3.6
     - 11.14
   * - ss_temp_125_vdd_2.7
     - 9.55
   * - ss_temp_125_vdd_3.6
     - 10.32
   * - ss_temp_27_vdd_2.7
     - 11.58
   * - ss_temp_27_vdd_3.6
     - 10.28
   * - tt_temp_-40_vdd_2.7
     - 11.36
   * - tt_temp_-40_vdd_3.6
     - 9.49
   * - tt_temp_125_vdd_2.7
     - 10.23
   * - tt_temp_125_vdd_3.6
     - 8.88
   * - tt_temp_27_vdd_2.7
     - 10.55
   * - tt_temp_27_vdd_3.6
     - 10.31

.. list-table:: Runs of the duty bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 3.61
   * - ff_temp_-40_vdd_3.6
     - 3.39
   * - ff_temp_125_vdd_2.7
     - 4.13
   * - ff_temp_125_vdd_3.6
     - 3.26
   * - ss_temp_-40_vdd_2.7
     - 4.75
   * - ss_temp_-40_vdd_3.6
     - 3.72
   * - ss_temp_125_vdd_2.7
     - 4.36
   * - ss_temp_125_vdd_3.6
     - 3.39
   * - tt_temp_-40_vdd_2.7
     - 3.43
   * - tt_temp_-40_vdd_3.6
     - 3.13
   * - tt_temp_125_vdd_2.7
     - 4.40
   * - tt_temp_125_vdd_3.6
     - 3.12

.. list-table:: CPU time by bench
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
     - Longest run, s
   * - dc
     - 401
     - 315.0
     - 1.16
   * - duty
     - 12
     - 44.7
     - 4.75
   * - filter
     - 18
     - 32.5
     - 1.95
   * - headroom
     - 18
     - 18.0
     - 1.44
   * - loop
     - 72
     - 142.7
     - 2.89
   * - noise
     - 36
     - 29.8
     - 1.10
   * - psrr
     - 36
     - 51.6
     - 1.94
   * - quiescent
     - 27
     - 21.0
     - 1.09
   * - settle
     - 12
     - 194.9
     - 23.38
   * - step
     - 18
     - 186.4
     - 11.96
   * - sum
     - 650
     - 1036.6
     - 23.38

The powerup and off benches came later (commits 54833dd and 64c512e), six runs each. Their spec folders from
``signoff sim signoff/ldo.toml powerup`` and ``signoff sim signoff/ldo.toml off`` on commit 64c512e, timed by
scripts/ci_time.py in the same way, took 170.1 CPU s (longest run 30.5 s) and 73.9 CPU s (14.1 s).

The zout and line_step benches came with commit 23cb135, twelve runs each. Their spec folders from ``signoff sim
signoff/ldo.toml zout`` on that commit and from ``studies/ldo_line_step/run.sh`` on commit b5092b2 (the row's points
on the extracted netlist), timed by scripts/ci_time.py on cores 0 and 1 while other jobs ran on the machine, took
19.1 CPU s (longest run 1.65 s) and 26.2 CPU s (2.79 s). Each line_step run is one transient of 23 us. The line_step
bench is not entered in signoff/ldo.toml yet, so CI does not run it.

On two cores the 650 runs take 518.3 s when the longest are placed first, against 1054.1 s on commit 1220af0 with
the default solver throughout (2108.1 CPU s). The dc bench includes the 320 mismatch samples of the vout_mismatch
row and is now the largest part. The cold settle runs are still the longest: the EN-low operating point at -40 C is
reached only through ngspice's transient fallback, twice in each run.

Faults
------

The eight faults of signoff/ldo.toml each rebuild ldo.gds in a copy of the project and extract it again, and seven
of them rerun one row: fast_set_open the 18 filter runs of fast_corner (until commit 1481b47 the 12 settle runs,
195 CPU s above), tail_halved the 18 step runs (186 s),
comp_cap_quarter the 54 loop runs of phase_margin (about 107 s at the loop bench's 2 s a run), mirror_doubled the 27
quiescent runs (21 s), cascode_gate_vin the 18 headroom runs (18 s), rm_open the 12 zout runs and cx_open the 36
psrr runs of psrr_held. The runs of the last two took 17.6 and 37.3 CPU s on their netlists of commit 23cb135, and
their layout builds and extractions were not timed. guard_ring_deleted runs ``make check`` only, which checks every
cell in one KLayout run since commit d5e7ead. The first six faults took 519 s on two cores in the sign-off of commit
f999e67, and 412 s in the CI run below.

Whole run
---------

A clean clone of commit d5e7ead ran ``.ci/run`` under ``env -i PATH=/usr/sbin:/usr/bin:/sbin:/bin HOME=$(mktemp -d)
CI=true taskset -c 0,1 bash .ci/run``, with nothing else on those two cores. The whole run took 1387 s (23.1 minutes),
of which ``make test`` took 1376 s. pytest took 280 s in two workers (722 passed, 4 xfailed), the primitives
sign-off ended with SIGNOFF PASS, and the ldo sign-off ended with SIGNOFF OPEN after 623 s of spec checks and 412 s
of faults, with both sign-off runs sharing the two cores. Commit 1220af0 took 2720 s (45.3 minutes) in the same way
with the default solver, pytest on one core and a KLayout start for every checked cell.

The same command on a clean clone of commit ce30f10, which adds the powerup and off benches and the rows
powerup_peak, off_current, psrr_held, zout and line_step, took 1581 s (26.4 minutes), of which ``make test`` took
1568 s. pytest took 269 s (744 passed, 4 xfailed), the primitives sign-off ended with SIGNOFF PASS, and the ldo
sign-off ended with SIGNOFF OPEN after 765 s of spec checks and 465 s of faults.
