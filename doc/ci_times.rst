CI run times
============

Two runs of ``.ci/run`` on clean clones of commit 5197b07, each beside a link to the shared lock and with an empty HOME, one on 8 cores and one held to two cores with ``taskset -c 0,1``. Sign-off runs on Magic's RC extraction. CI runs the tests once and then the record check and sign-off of each design with a configuration, which is miller_opamp alone so far.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - pytest, 728 tests and 6 listed misses (with the gm/ID sweeps, two ``signoff sim`` runs, the optimizer's resume test with ngspice, the hand sizings of five specs, Magic builds for the layout check and two test designs, and the hang tests' 1 s limits)
     - 276
     - 304
   * - record check, six corners and 30 offset samples (``make record-check`` timed alone in the same clones)
     - 3.0
     - 9.2
   * - signoff drc
     - 4
     - 7
   * - signoff lvs and pex
     - 5
     - 7
   * - signoff spec (six corners, 30 offset samples)
     - 12
     - 39
   * - signoff faults (eight, four of them on the layout check)
     - 43
     - 66
   * - whole of .ci/run, with the virtual environment's install
     - 348
     - 434

The views and the layout take about 3 s together. The pytest run is mostly one process, so two cores cost it little. The budget of the plan is 43 minutes on two cores for three sizes, and CI with the one size signed off so far uses 7.2 minutes of it. The optimizer is not in CI (doc/optimizer.rst gives its own times, and doc/own_spec.rst those of a test design).

Earlier runs took 258 s and 365 s at commits 865f02b and 3439c44 (608 tests), 57 s and 106 s at commit e41450d (capacitance-only extraction, 121 tests), 114 s and 252 s at commit 0b4834c (RC extraction with the 0.5 ns slew step, 332 tests), 215 s and 253 s at commit 620205c (the optimized record, 475 tests), and 205 s and 288 s at commit ddbb0f3 (the layout check, 495 tests).
