CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we keep the budget in core-minutes (at most 100). The table gives each stage as it stands now, with the row cells keel_hv_inv_1, keel_hv_nand3_1 and keel_hv_tap_1 and no characterisation, study or block yet.

How the times were taken
------------------------

Each column comes from its own fresh clone of main beside the shared lock, with an empty HOME and an empty build/, so the uv cache starts empty and the installs download every package. The stages were run one after another in that clone, each timed by the shell's clock before and after it:

.. code-block:: sh

   git clone main clone && cd clone
   export HOME=$(mktemp -d)
   bash tools/venv.sh
   make cells
   make unit
   make signoff

The 2-core column ran every command under ``taskset -c 0,1``. The whole of ``.ci/run`` was then timed with ``time`` in a third clone (``CI=true``, empty HOME), once on the machine's 8 cores and once under ``taskset -c 0,1``.

Stage times on 2026-12-22
-------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - wall, 8 cores (s)
     - wall, 2 cores (s)
     - core-minutes, 2 cores
   * - venv and installs
     - ``bash tools/venv.sh``
     - 12.3
     - 15.2
     - 0.5
   * - cells and views
     - ``make cells``
     - 10.0
     - 10.2
     - 0.3
   * - unit tests
     - ``make unit``
     - 2.0
     - 1.7
     - 0.1
   * - sign-off
     - ``make signoff``
     - 10.7
     - 19.7
     - 0.7
   * - whole CI
     - ``bash .ci/run``
     - 29.1
     - 40.5
     - 1.3

The core-minutes are the 2-core wall time times two, an upper bound. ``make cells`` runs on one core, which is why it does not change with the core count. Inside ``make signoff`` on 8 cores, drc and abutment each took 7 s, as ``signoff run`` reports them. The budget's estimates for extraction, characterisation, the taper study and the block stay estimates until those stages exist, and each is measured the same way when it lands.
