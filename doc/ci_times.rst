CI run times
============

Two runs of ``.ci/run`` on clean clones of commit 3f39643, each beside a link to the shared lock and with an empty HOME, started together on disjoint cores, one held to six cores with ``taskset -c 2-7`` and one to two with ``taskset -c 0,1``. Sign-off runs on Magic's RC extraction. CI runs the tests once and then the record check and sign-off of each design with a configuration, which are the default design and the five test designs. Both runs ended with all six designs passed.

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores (s)
     - 2 cores (s)
   * - pytest, 940 tests and 11 listed misses (with the gm/ID sweeps, two ``signoff sim`` runs, the optimizer's resume test with ngspice, the hand sizings, Magic builds and DRC runs for the layout tests, and the hang tests' 1 s limits)
     - 425
     - 490
   * - signoff drc, the six designs together
     - 33
     - 33
   * - signoff lvs and pex, the six designs together
     - 40
     - 48
   * - signoff spec (six corners, 30 offset samples), the six designs together
     - 101
     - 244
   * - signoff faults (eight a design, four of them on the layout check), the six designs together
     - 289
     - 403
   * - whole of .ci/run, with the virtual environment's install
     - 870
     - 1228

One design's sign-off takes 73 to 87 s on six cores and 94 to 144 s on two, most of it in the faults. The pytest run is mostly one process, so two cores cost it little. The budget of the plan is 43 minutes on two cores for three sizes, and CI with the six designs signed off so far uses 20.5 minutes of it. The optimizer is not in CI (doc/optimizer.rst gives its own times, and doc/own_spec.rst those of the test designs' studies).

Earlier runs took 348 s and 434 s on 8 and 2 cores at commit 5197b07 (728 tests, the default design alone), 258 s and 365 s at commits 865f02b and 3439c44 (608 tests), 57 s and 106 s at commit e41450d (capacitance-only extraction, 121 tests), 114 s and 252 s at commit 0b4834c (RC extraction with the 0.5 ns slew step, 332 tests), 215 s and 253 s at commit 620205c (the optimized record, 475 tests), and 205 s and 288 s at commit ddbb0f3 (the layout check, 495 tests).
