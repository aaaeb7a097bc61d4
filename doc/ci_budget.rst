CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we keep the budget in core-minutes (at most 100). The table gives each stage as it stands now, with the six row cells (keel_hv_inv_1, keel_hv_buf_1, keel_hv_nand3_1, keel_hv_nand4_1, keel_hv_nor3_1 and keel_hv_tap_1), the taper geometry check and its fault, extraction and characterisation at tt and ss, and no study or block yet.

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
   make unit
   make signoff

The 2-core column ran every command under ``taskset -c 0,1``. The whole of ``.ci/run`` was then timed in another fresh clone (``CI=true``, empty HOME), once on the machine's 8 cores and once under ``taskset -c 0,1``. Nothing else ran on the machine during these runs.

Stage times on 2026-12-22 (commit "Characterisation notes ...")
---------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - wall, 8 cores (s)
     - wall, 2 cores (s)
     - core-minutes, 2 cores
   * - venv and installs
     - ``bash tools/venv.sh``
     - 9.9
     - 10.8
     - 0.4
   * - cells and views
     - ``make cells``
     - 6.8
     - 6.9
     - 0.2
   * - taper geometry check
     - ``make check-taper``
     - 0.2
     - 0.2
     - 0.0
   * - extraction
     - ``make extract``
     - 1.1
     - 1.5
     - 0.1
   * - characterisation
     - ``make lib``
     - 37.9
     - 128.9
     - 4.3
   * - unit tests
     - ``make unit``
     - 18.4
     - 19.0
     - 0.6
   * - sign-off
     - ``make signoff``
     - 27.3
     - 49.3
     - 1.6
   * - whole CI
     - ``bash .ci/run``
     - 93.6
     - 222.6
     - 7.4

The core-minutes are the 2-core wall time times two, an upper bound. ``make lib`` runs 36 ngspice jobs, one per worker at a time, and kept both cores busy (core use 98 % in the whole 2-core CI run, 92 % on 8 cores). Its ngspice CPU time is about 230 to 250 s on either core count. The unit tests take about 20 s, most of it in the tests that run ``signoff extract`` and ngspice (tests/test_taper_extract.py and tests/test_characterise_cross.py) and in importing gdsfactory. Inside ``make signoff`` the faults check takes about 20 s, because it copies the project, rebuilds the cells with the reversed taper and runs ``make check-taper``. The block and the taper study stay estimates until they exist, and each is measured the same way when it lands.
