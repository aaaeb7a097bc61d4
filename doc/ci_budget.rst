CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we aim to keep it under 35 minutes there, with the budget kept in core-minutes (at most 100). The table gives each stage as it stands now, with the fourteen row cells (keel_hv_inv_1, keel_hv_buf_1, keel_hv_nand3_1, keel_hv_nand4_1, keel_hv_nor3_1, keel_hv_tie_1, keel_hv_spare_1, keel_hv_tap_1, keel_hv_fill_1, keel_hv_fill_2, keel_hv_decap_4, keel_hv_decap_8, keel_hv_antenna_1 and keel_hv_dff_1), the taper geometry check and its fault, extraction, characterisation at tt, ss and ff with the flip-flop's constraint searches, the whole taper study (the gate variants, the bisection for the 5 % pick, the bare chains from r = 0.02, C_0, the output capacitance, the load categories, the plateau and klayout-pex), the step fault, and the demonstrator block.

How the times were taken
------------------------

Each column comes from one whole run of ``.ci/run`` in its own fresh clone of main, with an empty HOME, ``CI=true`` and an empty build/, so the uv cache starts empty and the installs download every package. Every line that the run printed was stamped with the time since its start, and a stage runs from the line on which make starts it to the line on which make starts the next:

.. code-block:: sh

   git clone main clone && cd clone
   export HOME=$(mktemp -d) CI=true
   taskset -c 0,1 bash .ci/run 2>&1 | while IFS= read -r line; do echo "$(date +%s.%N) $line"; done > ci.log

The 2-core column ran under ``taskset -c 0,1`` and the other under ``taskset -c 2-7`` (six cores), both at the same time, so neither shared a core with the other. The 6-core clone lay beside the shared lock and the 2-core clone in a temporary folder, where the lock check has nothing to compare. Only a few seconds of unit tests ran beside the two runs.

Stage times on 2026-12-23 (commit "keel_hv_dff_1 in the library: ...")
----------------------------------------------------------------------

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
