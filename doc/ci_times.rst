CI run times
============

Two runs of ``.ci/run`` on clean clones of commit ebe18a5, each beside a link to the shared lock and with an empty HOME, at the same time: one held to six cores with ``taskset -c 0-5`` and one to the other two with ``taskset -c 6,7``. Sign-off runs on Magic's RC extraction. CI runs the tests once and then the record check and sign-off of each design with a configuration, which are the default design, the two sizes miller_opamp_2p and miller_opamp_10p, and the five test designs. The three sizes are judged at seven corners with the stretch benches (cmrr, psrr and noise) as well, and the test designs, whose limits have no stretch rows, at six without them. Both runs ended with all eight designs passed.

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores (s)
     - 2 cores (s)
   * - pytest, 1138 tests and 11 listed misses (with the gm/ID sweeps, two ``signoff sim`` runs, the optimizer's resume test with ngspice, the hand sizings, the stretch benches' second readings, Magic builds and DRC runs for the layout tests, and the hang tests' 1 s limits)
     - 770
     - 833
   * - signoff drc, the eight designs together
     - 74
     - 72
   * - signoff lvs and pex, the eight designs together
     - 92
     - 100
   * - signoff spec (six or seven corners, 30 offset samples), the eight designs together
     - 269
     - 572
   * - signoff faults (eight a design, four of them on the layout check), the eight designs together
     - 572
     - 821
   * - whole of .ci/run, with the virtual environment's install
     - 1731
     - 2408

One design's sign-off takes 109 to 159 s on six cores and 160 to 231 s on two, most of it in the faults, and the three sizes take 113 to 123 s and 177 to 214 s. The pytest run is mostly one process, so two cores cost it little. CI uses 40.1 minutes on two cores, within the 60 minutes that CI is allowed. The optimizer and the two studies of doc/crossings.rst and doc/common_mode.rst are not in CI (doc/optimizer.rst gives the optimizer's own times, and doc/own_spec.rst those of the test designs' studies).

Earlier runs took 1074 s and 1580 s on 8 and 2 cores at commit 2213f62 (995 tests, the three sizes and the five test designs at six corners without the stretch benches), 870 s and 1228 s on 6 and 2 cores at commit 3f39643 (940 tests, the default design and the five test designs), 348 s and 434 s on 8 and 2 cores at commit 5197b07 (728 tests, the default design alone), 258 s and 365 s at commits 865f02b and 3439c44 (608 tests), 57 s and 106 s at commit e41450d (capacitance-only extraction, 121 tests), 114 s and 252 s at commit 0b4834c (RC extraction with the 0.5 ns slew step, 332 tests), 215 s and 253 s at commit 620205c (the optimized record, 475 tests), and 205 s and 288 s at commit ddbb0f3 (the layout check, 495 tests).
