CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we keep the budget in core-minutes (at most 100). The table gives each stage as it stands now, with the six row cells (keel_hv_inv_1, keel_hv_buf_1, keel_hv_nand3_1, keel_hv_nand4_1, keel_hv_nor3_1 and keel_hv_tap_1), the taper geometry check and the reversed-taper fault, and no characterisation, study or block yet.

How the times were taken
------------------------

Each column comes from its own fresh clone of main beside the shared lock, with an empty HOME and an empty build/, so the uv cache starts empty and the installs download every package. The stages were run one after another in that clone by a shell script, each timed by the shell's clock before and after it:

.. code-block:: sh

   git clone main clone && cd clone
   export HOME=$(mktemp -d) CI=true
   bash tools/venv.sh
   make cells
   make check-taper
   make unit
   make signoff

The 2-core column ran every command under ``taskset -c 0,1``. The whole of ``.ci/run`` was then timed in another fresh clone (``CI=true``, empty HOME), once on the machine's 8 cores and once under ``taskset -c 0,1``. While the first stages of the 8-core column ran, a single-threaded ngspice trial of about 10 s ran beside them; the 2-core column and both whole runs had the machine to themselves.

Stage times on 2026-12-22 (commit "Taper geometry check ...")
-------------------------------------------------------------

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
     - 12.4
     - 0.4
   * - cells and views
     - ``make cells``
     - 7.8
     - 8.0
     - 0.3
   * - taper geometry check
     - ``make check-taper``
     - 0.2
     - 0.2
     - 0.0
   * - unit tests
     - ``make unit``
     - 12.7
     - 12.7
     - 0.4
   * - sign-off
     - ``make signoff``
     - 29.7
     - 45.0
     - 1.5
   * - whole CI
     - ``bash .ci/run``
     - 59.0
     - 68.1
     - 2.3

The core-minutes are the 2-core wall time times two, an upper bound. ``make cells`` runs on one core, which is why it does not change with the core count. The unit tests now take about 10 s of their own, most of it in tests/test_taper_extract.py, which runs ``signoff extract`` on the three tapered cells, and in importing gdsfactory. Inside ``make signoff`` the faults check takes 18 to 20 s on either core count, because it copies the project, rebuilds the cells with the reversed taper and runs ``make check-taper``. The budget's estimates for extraction, characterisation, the taper study and the block stay estimates until those stages exist, and each is measured the same way when it lands.
