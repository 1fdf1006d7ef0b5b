CI run times
============

Two runs of ``.ci/run`` on clean clones of commit ddbb0f3, each beside a link to the shared lock and with an empty HOME. The machine has 8 cores. The second run was held to two of them with ``taskset -c 0,1``. Sign-off runs on Magic's RC extraction, and the slew bench steps at 5 ns since commit 4e00892, which took the spec check from 82 s to 12 s on 8 cores.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - pytest, 495 tests (with the gm/ID sweeps, two ``signoff sim`` runs, two 8-trial optimizer runs and six Magic builds for the layout check)
     - 137
     - 179
   * - record check, six corners and 30 offset samples (``make record-check`` timed alone at commit fce176f)
     - 3.4
     - 7.8
   * - signoff drc
     - 5
     - 5
   * - signoff lvs and pex
     - 5
     - 5
   * - signoff spec (six corners, 30 offset samples)
     - 12
     - 32
   * - signoff faults (seven, three of them on the layout check)
     - 38
     - 53
   * - whole of .ci/run, with the virtual environment's install
     - 205
     - 288

The views and the layout take about 3 s together. The budget of the plan is 48 minutes on two cores, and CI uses 4.8 minutes of it. The optimizer is not in CI (doc/optimizer.rst gives its own times).

Earlier runs took 57 s and 106 s at commit e41450d (capacitance-only extraction, 121 tests), 114 s and 252 s at commit 0b4834c (RC extraction with the 0.5 ns slew step, 332 tests), and 215 s and 253 s at commit 620205c (the optimized record, 475 tests).
