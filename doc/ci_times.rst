CI run times
============

Two runs of ``.ci/run`` on clean clones, each beside a link to the shared lock and with an empty HOME, at commit 865f02b on 8 cores and at commit 3439c44 held to two cores with ``taskset -c 0,1``. The two commits differ only in where the hang tests' stand-ins are written. Sign-off runs on Magic's RC extraction, and the slew bench steps at 5 ns since commit 4e00892, which took the spec check from 82 s to 12 s on 8 cores.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - pytest, 608 tests and 5 listed misses (with the gm/ID sweeps, two ``signoff sim`` runs, two 8-trial optimizer runs, Magic builds for the layout check and the hang tests' 1 s limits)
     - 184
     - 237
   * - record check, six corners and 30 offset samples (``make record-check`` timed alone at commit 3439c44)
     - 2.9
     - 9.2
   * - signoff drc
     - 4
     - 5
   * - signoff lvs and pex
     - 5
     - 8
   * - signoff spec (six corners, 30 offset samples)
     - 12
     - 38
   * - signoff faults (eight, four of them on the layout check)
     - 44
     - 63
   * - whole of .ci/run, with the virtual environment's install
     - 258
     - 365

The views and the layout take about 3 s together. The budget of the plan is 43 minutes on two cores for three sizes, and CI with the one size signed off so far uses 6.1 minutes of it. The optimizer is not in CI (doc/optimizer.rst gives its own times).

Earlier runs took 57 s and 106 s at commit e41450d (capacitance-only extraction, 121 tests), 114 s and 252 s at commit 0b4834c (RC extraction with the 0.5 ns slew step, 332 tests), 215 s and 253 s at commit 620205c (the optimized record, 475 tests), and 205 s and 288 s at commit ddbb0f3 (the layout check, 495 tests).
