CI run times
============

Two runs of ``.ci/run`` on clean clones of commit e41450d, with an empty HOME. The machine has 8 cores. The second run was held to two of them with ``taskset -c 0,1``. The lock check was not applicable in these clones, which have no shared lock beside them.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - pytest, 121 tests
     - 8.9
     - 6.8
   * - signoff drc
     - 7
     - 5
   * - signoff lvs and pex
     - 4
     - 4
   * - signoff spec (six corners, 30 offset samples)
     - 23
     - 69
   * - signoff faults (three)
     - 14
     - 20
   * - whole of .ci/run, with the virtual environment's install
     - 57
     - 106

The views and the layout take about 3 s together. The budget of the plan is 48 minutes on two cores, so the first cut uses under 4% of it.
