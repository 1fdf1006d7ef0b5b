CI run times
============

Two runs of ``.ci/run`` on clean clones of commit 2213f62, each beside a link to the shared lock and with an empty HOME: one on all eight cores, and one held to two with ``taskset -c 0,1``, run one after the other (the eight-core run alone on the machine; the two-core run beside a six-worker study of the two sizes on the other cores for its first 11 minutes). Sign-off runs on Magic's RC extraction. CI runs the tests once and then the record check and sign-off of each design with a configuration, which are the default design, the two sizes miller_opamp_2p and miller_opamp_10p, and the five test designs. Both runs ended with all eight designs passed.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - pytest, 995 tests and 12 listed misses (with the gm/ID sweeps, two ``signoff sim`` runs, the optimizer's resume test with ngspice, the hand sizings, Magic builds and DRC runs for the layout tests, and the hang tests' 1 s limits)
     - 503
     - 566
   * - signoff drc, the eight designs together
     - 44
     - 49
   * - signoff lvs and pex, the eight designs together
     - 52
     - 64
   * - signoff spec (six corners, 30 offset samples), the eight designs together
     - 115
     - 337
   * - signoff faults (eight a design, four of them on the layout check), the eight designs together
     - 393
     - 552
   * - whole of .ci/run, with the virtual environment's install
     - 1074
     - 1580

One design's sign-off takes 68 to 85 s on eight cores and 94 to 147 s on two, most of it in the faults; the two sizes take 73 s and 68 s on eight cores and 131 s and 113 s on two. The pytest run is mostly one process, so two cores cost it little. CI with the three locked sizes and the five test designs signed off uses 26.3 minutes on two cores, within the 60 minutes that CI is allowed. The optimizer is not in CI (doc/optimizer.rst gives its own times, and doc/own_spec.rst those of the test designs' studies).

Earlier runs took 870 s and 1228 s on 6 and 2 cores at commit 3f39643 (940 tests, the default design and the five test designs), 348 s and 434 s on 8 and 2 cores at commit 5197b07 (728 tests, the default design alone), 258 s and 365 s at commits 865f02b and 3439c44 (608 tests), 57 s and 106 s at commit e41450d (capacitance-only extraction, 121 tests), 114 s and 252 s at commit 0b4834c (RC extraction with the 0.5 ns slew step, 332 tests), 215 s and 253 s at commit 620205c (the optimized record, 475 tests), and 205 s and 288 s at commit ddbb0f3 (the layout check, 495 tests).
