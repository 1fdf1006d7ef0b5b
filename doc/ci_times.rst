CI run times
============

Two runs of ``.ci/run`` on clean clones of commit 0b4834c, each beside a link to the shared lock and with an empty HOME. The machine has 8 cores. The second run was held to two of them with ``taskset -c 0,1``. Sign-off runs on Magic's RC extraction since commit 8182e78, which makes the spec check about seven times slower than with capacitance only (doc/signoff.rst).

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - pytest, 332 tests (with the gm/ID sweep and two ``signoff sim`` runs)
     - 13.2
     - 15.0
   * - signoff drc
     - 5
     - 4
   * - signoff lvs and pex
     - 5
     - 6
   * - signoff spec (six corners, 30 offset samples)
     - 82
     - 212
   * - signoff faults (three)
     - 12
     - 18
   * - whole of .ci/run, with the virtual environment's install
     - 114
     - 252

The views and the layout take about 3 s together. The budget of the plan is 48 minutes on two cores, and CI uses 4.2 minutes of it. That leaves over 40 minutes for the optimizer's record check, which re-simulates the record's figures at every corner on the schematic, and for the fourth fault, which runs the prediction check at tt.

An earlier pair of runs at commit e41450d, with capacitance-only extraction and 121 tests, took 57 s on 8 cores and 106 s on 2.
