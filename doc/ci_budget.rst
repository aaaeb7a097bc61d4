CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we aim to keep it under 30 minutes there, with the budget kept in core-minutes. The step-rule repair set the targets for its own stages: the ngspice CPU of ``make lib`` at most 0.4 of the rule before it, the thirteen cells other than the flip-flop at most 0.3, keel_hv_dff_1 at most 3 core-minutes a corner, and ``make study`` at most 0.5.

Step-rule repair, old and new rule on 2026-12-23
------------------------------------------------

Each side is one whole run of ``tools/ci_times.sh 0,1 LOG`` in its own fresh clone of main beside the shared lock, with an empty HOME, ``CI=true`` and an empty build/, one after the other on the same machine under ``taskset -c 0,1``. The script makes tools/timed_shell.sh make's shell, which records the wall time and the user and system CPU of every recipe line (a copy of the two scripts outside the clone ran for both sides; in the old side's run that copy also became the shell of the flow's own make in ``make block``, which the committed script no longer does). The old side is commit 34c004f ("Job records: ..."), whose decks are those of its parent 871c272 with the job records added; the new side is commit 1fba3d9 ("Spare cell tests: ..."). Both runs exited 0 and ended SIGNOFF OPEN keel_hv with only the routed item of keel_hv_dff_1 open, as signoff/pending lists it.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - old: wall (s), CPU (s)
     - new: wall (s), CPU (s)
     - CPU, new over old
   * - venv and installs
     - ``bash tools/venv.sh``
     - 10.3, 11.6
     - 12.1, 14.6
     - 1.26
   * - unit tests
     - ``make unit``
     - 106.0, 118.9
     - 252.2, 358.0
     - 3.01
   * - cells and views
     - ``make cells``
     - 6.4, 6.6
     - 7.2, 7.4
     - 1.11
   * - taper geometry check
     - ``make check-taper``
     - 0.7, 0.7
     - 0.7, 0.7
     - 1.06
   * - extraction
     - ``make extract``
     - 2.7, 4.1
     - 2.8, 4.4
     - 1.08
   * - characterisation
     - ``make lib``
     - 878.8, 1749.0
     - 410.9, 811.6
     - 0.46
   * - taper study
     - ``make study``
     - 310.7, 585.1
     - 166.3, 300.9
     - 0.51
   * - demonstrator block
     - ``make block``
     - 35.6, 36.4
     - 27.6, 28.8
     - 0.79
   * - sign-off
     - ``make signoff``
     - 123.6, 194.0
     - 123.1, 192.1
     - 0.99
   * - whole CI
     - ``bash .ci/run``
     - 1464.5
     - 990.9
     -

The whole CI took 16.5 minutes on 2 cores, against 24.4 minutes for the old rule on the same machine. The unit tests grew by the step-reference test (24 points, about 200 s of ngspice CPU, nearly all of it in the 0.25 ps reference decks), the per-gate spare tests and the flip-flop's scans.

The ngspice figures come from the job records of the same two runs (build/characterise/jobs.tsv and build/taper/\*\*/jobs.tsv, compared with ``python -m keel.characterise.records OLD_BUILD NEW_BUILD``). Time points are exact counts. The CPU of one time point varied by about 15 % between runs of the same decks on this machine.

.. list-table::
   :header-rows: 1

   * - jobs
     - old: time points, ngspice CPU (s)
     - new: time points, ngspice CPU (s)
     - CPU, new over old
     - target
   * - ``make lib``, all 258 jobs
     - 17,414,910, 1742.5
     - 6,159,444, 803.7
     - 0.46
     - 0.4, not met
   * - the thirteen cells other than keel_hv_dff_1
     - 16,683,369, 1479.7
     - 4,938,817, 382.1
     - 0.26
     - 0.3
   * - keel_hv_spare_1
     - 6,133,767, 835.7
     - 1,818,867, 139.7
     - 0.17
     -
   * - keel_hv_dff_1 at tt, ss and ff
     - 88.6, 81.7 and 92.6 s
     - 140.8, 114.5 and 166.2 s
     - 1.59, 1.40 and 1.79
     - 180 s a corner
   * - ``make study``, all 1488 jobs
     - 4,845,673, 539.9
     - 1,667,859, 258.8
     - 0.48
     - 0.5
   * - study gate bench (480 jobs)
     - 2,695,621, 417.7
     - 815,692, 178.5
     - 0.43
     -
   * - study chain bench (936 jobs)
     - 1,795,146, 110.1
     - 616,061, 70.8
     - 0.64
     -

``make lib`` misses its 0.4 target because of the flip-flop. Its constraint searches now run every trial at a twentieth of the reference's Q transition (3.7 to 8.3 ps) where they ran at 20 ps, which the review foresaw (R27), and the flip-flop went from 15 % to 52 % of the stage. The thirteen other cells meet theirs, the spare cell most of all, since each of its gates now runs on a netlist of its own. A try at putting the searches' fine step on breakpoints over the race and Q's edge alone, as the gate arcs do, took three times the CPU, because ngspice cuts its step after every breakpoint, and it was left out. The chain bench is dominated by ngspice's start-up of 936 short jobs. keel_hv_dff_1 held its 3 core-minutes at every corner in this run, with ff at 166.2 s, and at 177.3 s and 181.0 s in two runs beside other work, so the ff corner has little room.

Earlier runs
------------

The rest of this page is the record of the runs before the repair, on the machine of that day.

How the times were taken
~~~~~~~~~~~~~~~~~~~~~~~~

Each column comes from one whole run of ``.ci/run`` in its own fresh clone of main, with an empty HOME, ``CI=true`` and an empty build/, so the uv cache starts empty and the installs download every package. Every line that the run printed was stamped with the time since its start, and a stage runs from the line on which make starts it to the line on which make starts the next:

.. code-block:: sh

   git clone main clone && cd clone
   export HOME=$(mktemp -d) CI=true
   taskset -c 0,1 bash .ci/run 2>&1 | while IFS= read -r line; do echo "$(date +%s.%N) $line"; done > ci.log

The 2-core column ran under ``taskset -c 0,1`` and the other under ``taskset -c 2-7`` (six cores), both at the same time, so neither shared a core with the other. The 6-core clone lay beside the shared lock and the 2-core clone in a temporary folder, where the lock check has nothing to compare. Only a few seconds of unit tests ran beside the two runs.

Stage times on 2026-12-23 (commit "keel_hv_dff_1 in the library: ...")
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - wall, 6 cores (s)
     - wall, 2 cores (s)
     - core-minutes, 2 cores
   * - venv and installs
     - ``bash tools/venv.sh``
     - 14.2
     - 15.3
     - 0.5
   * - unit tests
     - ``make unit``
     - 149.9
     - 151.6
     - 5.1
   * - cells and views
     - ``make cells``
     - 10.9
     - 11.0
     - 0.4
   * - taper geometry check
     - ``make check-taper``
     - 1.2
     - 1.3
     - 0.0
   * - extraction
     - ``make extract``
     - 2.2
     - 3.7
     - 0.1
   * - characterisation
     - ``make lib``
     - 590.5
     - 1555.8
     - 51.9
   * - taper study
     - ``make study``
     - 215.0
     - 518.5
     - 17.3
   * - demonstrator block
     - ``make block``
     - 44.6
     - 52.6
     - 1.8
   * - sign-off
     - ``make signoff``
     - 141.8
     - 246.9
     - 8.2
   * - whole CI
     - ``bash .ci/run``
     - 1170.3
     - 2556.7
     - 85.2

The core-minutes are the 2-core wall time times two, an upper bound. ``make lib`` runs 258 ngspice jobs, one per worker at a time, and kept both cores busy (core use 100 % on 2 cores, 95 % on six). Its ngspice CPU time was 3083 s on 2 cores and 3320 s on six, of which keel_hv_dff_1 took 461 s and 530 s (52 jobs at each corner, 7.7 and 8.8 core-minutes against the 12 budgeted). The other 206 jobs, the same 102 jobs of the thirteen earlier cells, took about 2600 s of CPU here, where the runs of the thirteen row cells recorded before took 1600 to 1700 s, and the first ``make lib`` on this machine today, before any change, also took 2593 s on 8 workers. The same jobs thus ran about 1.5 times slower on this machine than on the one of the earlier table, so the earlier wall times are not comparable with these. ``make study`` benches 15 gate variants in 202 jobs, then runs the bisection for the pick, 8 steps with 21 variants in 296 jobs, and then draws and extracts 18 bare chains and runs 972 chain jobs, the C_0 and output-capacitance runs and klayout-pex on one chain: 519 s on 2 cores. ``make block`` runs the flow on at most 4 threads. The unit tests take about 150 s, most of it in the tests that run ``signoff extract``, ngspice, OpenROAD and OpenSTA and in importing gdsfactory. Inside ``make signoff`` the faults check copies the project twice: once to rebuild the cells with the reversed taper and run ``make check-taper``, and once to run tests/test_characterise_step.py with the ramp-only step. Both whole runs ended SIGNOFF OPEN with only the routed item of keel_hv_dff_1 open, as signoff/pending lists it. The 2-core run took 42.6 minutes, inside the 60-minute limit but past our 35-minute aim, and 85 core-minutes against the budget of 100. Characterisation is 61 % of it, and the flip-flop added 4 minutes of it on 2 cores.

Earlier runs of the same kind gave, on 2 cores, 534 s for the whole CI before the study (commit "Step tests: ..."), 679 s with the first part of the study, 764 s with the score and its refinement pass, 822 s with the bare chains, 1350 s with the tie and spare cells and 1249 s with the decap and antenna cells, all on the faster machine.
