CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we keep the budget in core-minutes (at most 100). The table gives each stage as it stands now, with the eight row cells (keel_hv_inv_1, keel_hv_buf_1, keel_hv_nand3_1, keel_hv_nand4_1, keel_hv_nor3_1, keel_hv_tap_1, keel_hv_fill_1 and keel_hv_fill_2), the taper geometry check and its fault, extraction and characterisation at tt and ss, and the demonstrator block, and no taper study yet.

How the times were taken
------------------------

Each column comes from its own fresh clone of main beside the shared lock, with an empty HOME and an empty build/, so the uv cache starts empty and the installs download every package. The stages were run one after another in that clone by a shell script, each timed by the shell's clock before and after it:

.. code-block:: sh

   git clone main clone && cd clone
   export HOME=$(mktemp -d) CI=true
   bash tools/venv.sh
   make cells
   make check-taper
   make extract
   make lib
   make block
   make unit
   make signoff

The 2-core column ran every command under ``taskset -c 0,1``. The whole of ``.ci/run`` was then timed in another fresh clone (``CI=true``, empty HOME), once on the machine's 8 cores and once under ``taskset -c 0,1``. Nothing else ran on the machine during these runs.

Stage times on 2026-12-22 (commit "Commit the DEF case of the placed-cell tests ...")
--------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - wall, 8 cores (s)
     - wall, 2 cores (s)
     - core-minutes, 2 cores
   * - venv and installs
     - ``bash tools/venv.sh``
     - 11.0
     - 10.5
     - 0.4
   * - cells and views
     - ``make cells``
     - 7.0
     - 7.0
     - 0.2
   * - taper geometry check
     - ``make check-taper``
     - 0.2
     - 0.2
     - 0.0
   * - extraction
     - ``make extract``
     - 1.1
     - 1.7
     - 0.1
   * - characterisation
     - ``make lib``
     - 38.1
     - 120.6
     - 4.0
   * - demonstrator block
     - ``make block``
     - 32.2
     - 28.7
     - 1.0
   * - unit tests
     - ``make unit``
     - 17.8
     - 21.1
     - 0.7
   * - sign-off
     - ``make signoff``
     - 29.5
     - 53.2
     - 1.8
   * - whole CI
     - ``bash .ci/run``
     - 131.8
     - 241.3
     - 8.0

The core-minutes are the 2-core wall time times two, an upper bound. ``make lib`` runs 40 ngspice jobs, one per worker at a time, and kept both cores busy (core use 98 % in the whole 2-core CI run, 92 % on 8 cores); its ngspice CPU time is about 220 to 230 s on either core count. ``make block`` runs the flow on at most 4 threads and takes about 30 s on either core count, most of it in steps that use one thread. The unit tests take about 20 s, most of it in the tests that run ``signoff extract``, ngspice, OpenROAD and OpenSTA (tests/test_taper_extract.py, tests/test_characterise_cross.py, tests/test_placed.py and tests/test_pathsum.py) and in importing gdsfactory. Inside ``make signoff`` the faults check takes about 20 s, because it copies the project, rebuilds the cells with the reversed taper and runs ``make check-taper``. Both whole runs ended SIGNOFF PASS. The taper study stays an estimate until it exists, and it is measured the same way when it lands.
