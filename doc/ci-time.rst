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

The machine has 8 cores (AMD EPYC) and was shared with other jobs, at a load average of 8 to 10 during the runs.
Two cores (3 and 4) were used. The tools were ngspice-45 and signoff 1.6c. The step and duty figures come from a
later pair of the same commands, with --detail settle,step,duty, at a load average of 5 to 6.

Settle bench
------------

Each run of the settle bench is an operating point and two transients: 100 us with FAST_SET pulsed and 3 ms with
FAST_SET held low. The bench is run at every corner of the settling, speedup and vout_peak rows.

.. list-table:: CPU time of each settle run
   :header-rows: 1

   * - Corner
     - -40 C, 2.7 V
     - -40 C, 3.6 V
     - 125 C, 2.7 V
     - 125 C, 3.6 V
   * - tt
     - 1.85 s
     - 1.64 s
     - 1.58 s
     - 1.53 s
   * - ss
     - 2.18 s
     - 2.08 s
     - 1.83 s
     - 1.88 s
   * - ff
     - 2.23 s
     - 2.62 s
     - 1.95 s
     - 1.80 s

Repeated runs of the same decks on the loaded machine gave CPU times up to 3.3 s, so the figures carry a spread of
about 1.5 times.

Step bench
----------

Each run of the step bench is one transient of 102.2 us, from the operating point at no load to 2 mA and back, with a
maximum step of 50 ns. The bench is run at every corner of the load_step and step_ripple rows.

.. list-table:: CPU time of each step run
   :header-rows: 1

   * - Corner
     - -40 C, 2.7 V
     - -40 C, 3.6 V
     - 27 C, 2.7 V
     - 27 C, 3.6 V
     - 125 C, 2.7 V
     - 125 C, 3.6 V
   * - tt
     - 1.32 s
     - 1.49 s
     - 1.32 s
     - 1.41 s
     - 1.28 s
     - 1.27 s
   * - ss
     - 1.38 s
     - 1.26 s
     - 1.29 s
     - 1.26 s
     - 1.19 s
     - 1.22 s
   * - ff
     - 1.29 s
     - 1.27 s
     - 1.18 s
     - 1.21 s
     - 1.26 s
     - 1.28 s

Duty bench
----------

Each run of the duty bench is one transient of 3.01 ms. The load's corners are breakpoints, so the steps are short
only near the edges, and the maximum step of 20 us applies in between. tests/test_duty_bench.py checks that a
maximum step of 1 us moves neither figure by more than 0.5 mV on the schematic at tt. The bench is run at every
corner of the duty_low and duty_high rows.

.. list-table:: CPU time of each duty run
   :header-rows: 1

   * - Corner
     - -40 C, 2.7 V
     - -40 C, 3.6 V
     - 125 C, 2.7 V
     - 125 C, 3.6 V
   * - tt
     - 0.72 s
     - 0.68 s
     - 0.74 s
     - 0.69 s
   * - ss
     - 0.74 s
     - 0.73 s
     - 0.76 s
     - 0.71 s
   * - ff
     - 0.85 s
     - 0.75 s
     - 0.66 s
     - 0.79 s

All benches
-----------

.. list-table:: CPU time by bench, ldo specification on the schematic
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
     - Longest run
   * - dc
     - 401
     - 163.5 s
     - 0.79 s
   * - filter
     - 18
     - 6.9 s
     - 0.50 s
   * - headroom
     - 18
     - 7.5 s
     - 0.59 s
   * - loop
     - 72
     - 28.1 s
     - 0.70 s
   * - noise
     - 36
     - 12.7 s
     - 0.64 s
   * - psrr
     - 36
     - 14.1 s
     - 0.62 s
   * - quiescent
     - 27
     - 10.7 s
     - 0.65 s
   * - settle
     - 12
     - 23.2 s
     - 2.62 s
   * - step
     - 18
     - 23.2 s
     - 1.49 s
   * - duty
     - 12
     - 8.8 s
     - 0.85 s
   * - sum
     - 650
     - 298.6 s
     - 2.62 s

The dc bench includes the 320 mismatch samples of the vout_mismatch row. Without the step and duty benches, the runs
took 133 s on two cores when the longest were placed first, and signoff itself reported 140 s for the spec group on
the same two cores. The later run with all 650 runs took 245.6 s of CPU time, 123 s on two cores longest first, and
signoff reported 140 s for the spec group.

Projection
----------

The measured part of the ldo sign-off takes about 2.5 minutes on two cores, against the 50 minutes budgeted. The
following are not in the figures and must be added as they arrive:

- extraction of ldo and every run on the extracted netlist, which is larger than the schematic,
- the transient boost, which adds devices to every run,
- the fault reruns, among them the fast-set fault, which repeats the 12 settle runs,
- the primitives sign-off run, the layout build and the tests.

The CI budget counts 40 s for each transient run on the extracted netlist (Legrid architecture, section
Repository layout). A settle run on the schematic takes 1.5 to 2.6 s of CPU time for its two transients, so the
settle bench leaves most of that allowance to the extracted netlist and the boost.

.. list-table:: Transient runs of one CI run, on the schematic
   :header-rows: 1

   * - Source
     - Transients
     - CPU time
   * - settle bench, 12 runs of two
     - 24
     - 23.2 s
   * - step bench
     - 18
     - 23.2 s
   * - duty bench
     - 12
     - 8.8 s
   * - fast-set fault, the settle bench again
     - 24
     - 23.2 s
   * - sum
     - 78
     - 78.4 s

The fault's time is taken equal to the settle bench's, and the fault is not planted yet. On two cores the 78
transients take about 39 s. The plan gives them about 26 minutes on two cores, so each transient can be about 40 times
slower on the extracted netlist with the boost before they alone fill that share.
