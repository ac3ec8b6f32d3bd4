CI time
=======

A CI run calls ``make test``, which builds the layouts and netlists, runs the tests and starts both sign-off runs
together. The whole run must end within 60 minutes on a two-core machine, and the sign-off runs are budgeted at 50
minutes of it. Every ngspice run has one thread, so signoff spreads its runs over the cores one run per core.

This page keeps the measured time of every bench run of the ldo specification. There is no layout yet, so every
figure below is taken on the schematic (cells/ldo.spice) and not on the extracted netlist.

Method
------

The figures come from two commands in the project's root:

.. code-block:: sh

   taskset -c 3,4 signoff run signoff/ldo.toml --only spec -v
   python3 scripts/ci_time.py build/signoff/ldo/spec --scratch build/ci_time --cores 3,4 --detail settle,step,duty

The first leaves each run's deck under build/signoff/ldo/spec/BENCH/RUN. The second runs each of those decks again
in ngspice, pinned to one of the given cores with one run per core at a time, and prints the CPU time of every run
(user plus system, read by /usr/bin/time), the sum for each bench and the time on two cores when the longest runs
are placed first. A run that fails, prints no figure or passes its time limit stops the script with an error.

The figures below were taken on the schematic of commit b205733 with the load-step boost, from ``signoff run
signoff/ldo.toml`` and then the second command above. The machine has 8 cores (AMD EPYC) and was shared with other
jobs at a high load, so the CPU times are about twice those measured on earlier commits at a lower load. Two cores (3 and 4) were used. The
tools were ngspice-45 and signoff 1.6c. Every table is printed by scripts/ci_time.py.

Runs
----

Each settle run is an operating point and two transients, 100 us with FAST_SET pulsed and 3 ms with FAST_SET held
low. Each step run is one transient of 102.2 us, and each duty run one transient of 3.01 ms.

.. list-table:: Runs of the settle bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 3.79
   * - ff_temp_-40_vdd_3.6
     - 4.63
   * - ff_temp_125_vdd_2.7
     - 2.77
   * - ff_temp_125_vdd_3.6
     - 3.20
   * - ss_temp_-40_vdd_2.7
     - 5.29
   * - ss_temp_-40_vdd_3.6
     - 6.22
   * - ss_temp_125_vdd_2.7
     - 4.11
   * - ss_temp_125_vdd_3.6
     - 3.86
   * - tt_temp_-40_vdd_2.7
     - 6.01
   * - tt_temp_-40_vdd_3.6
     - 4.34
   * - tt_temp_125_vdd_2.7
     - 3.33
   * - tt_temp_125_vdd_3.6
     - 4.16

.. list-table:: Runs of the step bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 2.12
   * - ff_temp_-40_vdd_3.6
     - 2.94
   * - ff_temp_125_vdd_2.7
     - 1.73
   * - ff_temp_125_vdd_3.6
     - 1.98
   * - ff_temp_27_vdd_2.7
     - 1.92
   * - ff_temp_27_vdd_3.6
     - 2.29
   * - ss_temp_-40_vdd_2.7
     - 3.17
   * - ss_temp_-40_vdd_3.6
     - 2.38
   * - ss_temp_125_vdd_2.7
     - 2.25
   * - ss_temp_125_vdd_3.6
     - 1.94
   * - ss_temp_27_vdd_2.7
     - 2.41
   * - ss_temp_27_vdd_3.6
     - 2.58
   * - tt_temp_-40_vdd_2.7
     - 3.42
   * - tt_temp_-40_vdd_3.6
     - 2.29
   * - tt_temp_125_vdd_2.7
     - 2.38
   * - tt_temp_125_vdd_3.6
     - 2.50
   * - tt_temp_27_vdd_2.7
     - 3.05
   * - tt_temp_27_vdd_3.6
     - 3.19

.. list-table:: Runs of the duty bench
   :header-rows: 1

   * - Run
     - CPU s
   * - ff_temp_-40_vdd_2.7
     - 1.66
   * - ff_temp_-40_vdd_3.6
     - 1.51
   * - ff_temp_125_vdd_2.7
     - 1.64
   * - ff_temp_125_vdd_3.6
     - 1.15
   * - ss_temp_-40_vdd_2.7
     - 2.00
   * - ss_temp_-40_vdd_3.6
     - 1.88
   * - ss_temp_125_vdd_2.7
     - 2.15
   * - ss_temp_125_vdd_3.6
     - 1.99
   * - tt_temp_-40_vdd_2.7
     - 2.06
   * - tt_temp_-40_vdd_3.6
     - 2.26
   * - tt_temp_125_vdd_2.7
     - 1.58
   * - tt_temp_125_vdd_3.6
     - 1.61

.. list-table:: CPU time by bench
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
     - Longest run, s
   * - dc
     - 401
     - 308.7
     - 1.20
   * - duty
     - 12
     - 21.5
     - 2.26
   * - filter
     - 18
     - 15.5
     - 1.10
   * - headroom
     - 18
     - 15.4
     - 1.01
   * - loop
     - 72
     - 61.9
     - 1.20
   * - noise
     - 36
     - 25.3
     - 0.91
   * - psrr
     - 36
     - 26.5
     - 1.01
   * - quiescent
     - 27
     - 16.1
     - 0.85
   * - settle
     - 12
     - 51.7
     - 6.22
   * - step
     - 18
     - 44.5
     - 3.42
   * - sum
     - 650
     - 587.1
     - 6.22

On two cores the 650 runs take 293.5 s when the longest are placed first. The dc bench includes the 320 mismatch
samples of the vout_mismatch row.

Transients and faults
---------------------

The settle, step and duty benches make 24, 18 and 12 transients (117.7 s of CPU time). The five faults of
signoff/ldo.toml each rerun one row: fast_set_open repeats the 24 settle transients and tail_halved the 18 step
transients, and the other three rerun .ac or .op benches only. One CI run therefore makes 96 transients on the
schematic, about 210 s of CPU time, or under 2 minutes on two cores.

Projection
----------

The measured part of the ldo sign-off takes about 5 minutes on two cores at this load, against the 50 minutes
budgeted. Not in the figures are the extraction of ldo and every run on the extracted netlist, which is larger than
the schematic, the primitives sign-off run, the layout build and the tests. The plan allows about 40 s for each
transient on the extracted netlist. A transient on the schematic takes 1 to 3 s here, so the extracted netlist may be
about 15 times slower before the transients alone fill that share.
