Sizing a spec of your own
=========================

hazsize sizes the two-stage amplifier for any spec that its rows can express, and a new chip's spec goes through the same steps as the default one. This guide takes tests/cases/amp_20p.toml through them, a low-power amplifier on a 20 pF load with a 5 uA reference, whose limits are in the table of test designs at the end.

A design is one name. The spec is specs/NAME.toml, and its ``design`` key must be NAME (a lower-case letter, then lower-case letters, digits and _), since the cell, the record, the views, the build folder and the sign-off configuration all take that name. ``make DESIGN=NAME`` passes the spec to every command. The test designs of this guide keep their specs in tests/cases, where make finds them when specs/ has none of that name, so every command below reads ``DESIGN=amp_20p``.

The spec and its limits
-----------------------

Copy specs/miller_opamp.toml to specs/NAME.toml and set ``design``, the limits file and the bench conditions (load, reference current, common mode and the slew step). The limits file holds the corners and a ``[[spec]]`` row for each figure. The sizing needs one row on each of loop.dc_gain_db, loop.ugf_mhz, loop.pm_deg, slew.rise_v_per_us and slew.fall_v_per_us with a ``min``, op.idd_ua with a ``max``, and op.vos_mv with a ``max``. tests/cases/amp_20p.limits.toml is an example. Every corner's supply and temperature must lie in the spec's ranges, and the spec reader says which one does not. An optional ``[optimizer]`` table may raise the phase margin that the optimizer holds above the limit at every corner (``phase_margin_deg``, 5 deg unless given), as the default spec does to leave room for its layout's parasitics (doc/optimizer.rst).

A limits file may give the load and the reference current at every corner, as the parameters ``cload`` (F) and ``iref`` (A) in each corner's ``params``, as the locked limits of miller_opamp_2p and miller_opamp_10p do. The benches then read ``{cload}`` and ``{iref}`` from the corner in place of the spec's values, and ``hazsize configuration SPEC --write`` gives the project's corner the same parameters. The spec's ``load`` and ``reference_current`` must still be given, since the hand sizing and the optimizer size from them, and the spec reader refuses a spec whose values differ from the limits' (by more than one part in 10^9). A limits file that gives a parameter at some corners and not at others is refused too.

The tables
----------

``make tables`` sweeps the gm/ID tables of both devices into build/tables (doc/tables.rst). They serve every design, so this runs once on a machine.

The hand sizing
---------------

``make DESIGN=amp_20p size`` sizes the spec with the equation engine and the tables at tt, and judges the phase margin and unity-gain frequency again at ss_hot_low_rc_low (doc/hand_sizing.rst). It writes build/amp_20p/hand/sizing.toml and prints each step, then the engine's figures against every row. For amp_20p the procedure's first choice (Cc = 0.5 CL and M6 at the mirror's density) meets every row but one (``hazsize size tests/cases/amp_20p.toml --hand`` at commit e39bc77):

.. code-block:: text

   supply_current                   150 uA    target <= 85.5    limit 90     margin      -67%  MISSED

So it tries its other choices, and of the 12 that meet every row at both corners it keeps the one with the least current, Cc = 0.2 CL with M6 at gm/ID 15 /V, a 3 um pair and p2 = 1.5 omega_u, which draws 70 uA. Where no choice meets every row, the command writes the closest record with each miss in its header, says what is known and what to run next, and exits with status 1. The optimizer starts from that record all the same.

Sign-off configuration
----------------------

The optimizer, the record check and sign-off read signoff/NAME.toml. ``hazsize configuration tests/cases/amp_20p.toml --write`` writes it from the spec, with a first line that names the command. It holds:

.. list-table::
   :header-rows: 1

   * - Part
     - Taken from
   * - ``include``
     - the limits file that the spec names
   * - ``[library]``
     - the design's name, its GDS in build/NAME, its committed netlist and LEF, and ``parasitics = "rc"``
   * - ``[[bench]]``
     - the op, loop and slew decks of the binding rows and the cmrr, psrr and noise decks of the stretch rows, in build/NAME/benches
   * - ``[[rebuilt]]``
     - the committed netlist and LEF against the ones just built
   * - ``[[corner]]`` ss_hot_low_rc_low
     - ss at the spec's lowest supply and highest temperature with the resistor and the MiM capacitor at their low corner, the project's own corner, which costs the most phase margin
   * - ``[[corner]]`` of each ``[[crossing]]``
     - a crossing of the crossings study that the spec keeps, with the same parameters, such as fs_cold_high_rc_high in the three signed-off specs (doc/crossings.rst). The spec reader refuses a crossing outside the spec's supply and temperature ranges, one without res and cap, and one that takes another corner's name.
   * - ``[[fault]]``
     - the fixed list of eight faults that every design's sign-off plants

Two of the faults damage the design's own record (Cc at a quarter of its area and M2 at half width), so the command writes their patches from the committed record into tests/faults/NAME. The other six patch the layout generator and the engine and serve every design. A new design has no record yet, so the first run writes the configuration alone and says that the two patches follow, and the command runs again once the optimizer has written the record, and after every new record. A test compares the committed configuration and patches of each test design with what it writes. It refuses to write over a configuration whose first line it did not write, such as the default design's. Without a configuration the optimizer and the record check stop and name this command.

The optimizer
-------------

``make DESIGN=amp_20p optimize`` runs the optimizer (doc/optimizer.rst) from the hand sizing over every corner and writes designs/amp_20p/sizing.toml. Each trial prints its worst margin and the best feasible current so far. The study lives in build/amp_20p/study.sqlite3, so ``make DESIGN=amp_20p optimize TRIALS=300`` adds 180 trials to a 120-trial study, and a study that was stopped goes on from where it stopped. A study with no feasible trial writes build/amp_20p/infeasible/sizing.toml and names the rows that blocked it. For amp_20p the first trial, the hand sizing, was already feasible, and the best of the default 120 was trial 73 at 65.0 uA at its worst corner (``make study-check`` at commit 2c92ed2, below). The record's header names the command that makes it again, with any of ``--config``, ``--trials``, ``--seed`` and ``--sampler`` that were given.

The record check
----------------

``make DESIGN=amp_20p record-check`` simulates the record's schematic again at every corner and holds each stored figure to 0.5%.

Views, layout and sign-off
--------------------------

``make DESIGN=amp_20p views layout layout-check`` writes the netlist, the bench decks, the layout and its LEF into build/amp_20p and checks the layout's rings, dummies and centroids. ``make DESIGN=amp_20p update-views`` copies the netlist and the LEF into designs/amp_20p, where sign-off compares them with the ones it builds, and both must be committed with the record. ``make DESIGN=amp_20p`` then runs ``signoff run signoff/amp_20p.toml``, and only SIGNOFF PASS is signed off.

Step times
----------

The steps of this guide for amp_20p, each run with ``make`` in a clean clone of commit 15551d0 with an empty HOME, once on 8 cores and once held to two with ``taskset -c 0,1``, with a configuration written in before the optimizer. Both runs wrote a record byte-identical to the one committed at that commit, and both ended in SIGNOFF PASS after RC extraction, with all 8 items of the spec check passed. The record has been made again since (below), by a study that draws other trials, and the steps have not been timed again.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``make tables``
     - 4.0
     - 6.4
   * - ``make DESIGN=amp_20p size``
     - 16.2
     - 18.8
   * - ``make DESIGN=amp_20p optimize`` (120 trials)
     - 230.8
     - 584.3
   * - ``make DESIGN=amp_20p record-check``
     - 2.6
     - 7.9
   * - ``make DESIGN=amp_20p views layout layout-check``
     - 2.2
     - 2.1
   * - ``make DESIGN=amp_20p update-views``
     - 1.7
     - 1.6
   * - ``make DESIGN=amp_20p`` (sign-off)
     - 11.6
     - 27.7

The optimizer takes almost all of the time, about 1.9 s a trial on 8 cores and 4.9 s on two.

The test designs
----------------

Five test designs in tests/cases span the loads and references that the two-stage amplifier is asked for. Their limits are what a chip would ask of each kind of block, and none is one of the locked sizes.

.. list-table::
   :header-rows: 1

   * - Design
     - Load
     - Reference
     - Gain
     - Unity-gain frequency
     - Slew
     - Supply current
     - Offset
   * - buffer_1p
     - 1 pF
     - 20 uA
     - 60 dB
     - 30 MHz
     - 20 V/us
     - 400 uA
     - 8 mV
   * - amp_7p
     - 6.8 pF
     - 10 uA
     - 75 dB
     - 8 MHz
     - 5 V/us
     - 200 uA
     - 5 mV
   * - amp_20p
     - 20 pF
     - 5 uA
     - 70 dB
     - 2 MHz
     - 1.5 V/us
     - 90 uA
     - 6 mV
   * - heavy_load
     - 10 pF
     - 5 uA
     - 70 dB
     - 4 MHz
     - 2 V/us
     - 170 uA
     - 6 mV
   * - light_fast
     - 2 pF
     - 10 uA
     - 65 dB
     - 25 MHz
     - 15 V/us
     - 500 uA
     - 8 mV

Each is signed off in CI like the default design, from a configuration written by ``hazsize configuration tests/cases/NAME.toml --write``.

The default study
~~~~~~~~~~~~~~~~~

``make study-check WORKERS=8`` at commit 2c92ed2 ran the default study (120 trials, TPE, seed 7) of the five test designs that had records then, in 25 minutes on 8 cores, and printed:

.. code-block:: text

   amp_20p study: first feasible at trial 0 of 120, best trial 73 at 65.0 uA
   amp_7p study: first feasible at trial 0 of 120, best trial 0 at 187.5 uA
   buffer_1p study: first feasible at trial 62 of 120, best trial 110 at 308.6 uA
   heavy_load study: first feasible at trial 0 of 120, best trial 100 at 96.7 uA
   light_fast study: first feasible at trial 27 of 120, best trial 27 at 224.8 uA

The engine's change of Rc's pole (design review U10) came into the tree while the last of these studies ran. It leaves every hand sizing's sizes, and so every first trial, as they were. Each committed record is the record that the run wrote in its scratch folder. A fresh run of amp_7p's default study (``hazsize size tests/cases/amp_7p.toml`` with ``--out`` and ``--study`` in a scratch folder, ``--workers 3``) with the engine's change in the tree wrote a record byte-identical to the committed one. Before the hand sizing judged the worst corner and before the seeding through SeedSequence, amp_7p and light_fast found no feasible trial in 120 and needed 300 (first feasible at trials 167 and 123). Both now start from a hand sizing that is feasible or nearly so, and both find a feasible trial within the default count. amp_7p's best trial is its first, the hand sizing with k5 held to 8 from 9.

Judged at tt alone, the hand sizing's record, the optimizer's trial 0, had measured below the 60 deg limit at ss_hot_low_rc_low for buffer_1p (57.5 deg) and amp_7p (58.6 deg). Judged at that corner as well, trial 0 measured 62.25 deg there for buffer_1p, whose hand sizing misses its 65 deg target at that corner, and 67.34 to 74.41 deg for the other four (the trials' stored figures in the run above).

The hand figures below come from ``hazsize size tests/cases/NAME.toml --hand`` at commit e39bc77, and the optimizer's from the records' stored figures, measured on the schematic at every corner. ``make DESIGN=NAME record-check`` re-simulated each record within 0.5%.

buffer_1p, 1 pF load, 20 uA reference (hand choice Cc = 1 CL, M6 at 8 /V and L = 0.5 um, pair L = 1.5 um, p2 = 3 omega_u, which misses the phase margin's target at ss_hot_low_rc_low):

.. list-table::
   :header-rows: 1

   * - Row
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 71.98 dB
     - 79.12 dB at ss_hot_low
   * - unity_gain_frequency
     - 52.73 MHz (46.85 at ss_hot_low_rc_low)
     - 37.40 MHz at ss_hot_low_rc_low
   * - phase_margin
     - 80.31 deg (64.69 at ss_hot_low_rc_low)
     - 71.98 deg at ss_hot_low_rc_low
   * - slew_rise
     - 54.61 V/us
     - 25.27 V/us at ss_hot_low
   * - slew_fall
     - 54.61 V/us
     - 27.38 V/us at ss_hot_low
   * - supply_current
     - 240 uA
     - 308.6 uA at fs_hot_high (k5 = 2, k7 = 12)
   * - offset
     - 7.605 mV (4 engine sigmas)
     - 4.930 mV (abs(mean) plus 3 sigma of 30 samples at tt)

amp_7p, 6.8 pF load, 10 uA reference (hand choice Cc = 1 CL, M6 at 12 /V and L = 1 um, p2 = 1.5 omega_u):

.. list-table::
   :header-rows: 1

   * - Row
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 87.44 dB
     - 83.27 dB at fs_hot_high
   * - unity_gain_frequency
     - 15.69 MHz (11.71 at ss_hot_low_rc_low)
     - 10.10 MHz at ss_hot_low
   * - phase_margin
     - 87.24 deg (65.28 at ss_hot_low_rc_low)
     - 67.34 deg at ss_hot_low_rc_low
   * - slew_rise
     - 6.566 V/us
     - 5.658 V/us at ss_hot_low
   * - slew_fall
     - 12.51 V/us
     - 9.119 V/us at ss_hot_low
   * - supply_current
     - 190 uA
     - 187.5 uA at fs_hot_high (k5 = 8, k7 = 9)
   * - offset
     - 4.714 mV (4 engine sigmas)
     - 3.430 mV (abs(mean) plus 3 sigma of 30 samples at tt)

amp_20p, 20 pF load, 5 uA reference (hand choice as above):

.. list-table::
   :header-rows: 1

   * - Row
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 94.37 dB
     - 92.47 dB at ss_hot_low
   * - unity_gain_frequency
     - 4.004 MHz (3.165 at ss_hot_low_rc_low)
     - 2.418 MHz at ss_hot_low_rc_low
   * - phase_margin
     - 83.55 deg (68.05 at ss_hot_low_rc_low)
     - 78.10 deg at ss_hot_low_rc_low
   * - slew_rise
     - 2.073 V/us
     - 1.850 V/us at ss_hot_low
   * - slew_fall
     - 3.499 V/us
     - 1.957 V/us at ss_hot_low
   * - supply_current
     - 70 uA
     - 65.03 uA at fs_hot_high (k5 = 2, k7 = 9)
   * - offset
     - 5.811 mV (4 engine sigmas)
     - 4.208 mV (abs(mean) plus 3 sigma of 30 samples at tt)

heavy_load, 10 pF load, 5 uA reference (the hand sizing's first choice):

.. list-table::
   :header-rows: 1

   * - Row
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 84.84 dB
     - 92.13 dB at fs_hot_high
   * - unity_gain_frequency
     - 7.494 MHz (6.330 at ss_hot_low_rc_low)
     - 5.011 MHz at ss_hot_low_rc_low
   * - phase_margin
     - 89.31 deg (72.95 at ss_hot_low_rc_low)
     - 80.84 deg at sf_cold_low
   * - slew_rise
     - 6.725 V/us
     - 2.821 V/us at ss_hot_low
   * - slew_fall
     - 6.725 V/us
     - 2.953 V/us at ss_hot_low
   * - supply_current
     - 155 uA
     - 96.70 uA at fs_hot_high (k5 = 6, k7 = 12)
   * - offset
     - 5.767 mV (4 engine sigmas)
     - 3.382 mV (abs(mean) plus 3 sigma of 30 samples at tt)

light_fast, 2 pF load, 10 uA reference (hand choice Cc = 1 CL, M6 at 12 /V and L = 0.5 um, pair L = 1 um, p2 = 2.5 omega_u):

.. list-table::
   :header-rows: 1

   * - Row
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 71.75 dB
     - 83.22 dB at ss_hot_low
   * - unity_gain_frequency
     - 48.43 MHz (39.70 at ss_hot_low_rc_low)
     - 28.04 MHz at ss_hot_low_rc_low
   * - phase_margin
     - 83.21 deg (65.33 at ss_hot_low_rc_low)
     - 70.99 deg at sf_cold_low
   * - slew_rise
     - 34.02 V/us
     - 21.62 V/us at ss_hot_low
   * - slew_fall
     - 41.64 V/us
     - 20.44 V/us at ss_hot_low
   * - supply_current
     - 240 uA
     - 224.8 uA at fs_hot_high (k5 = 8, k7 = 12)
   * - offset
     - 7.822 mV (4 engine sigmas)
     - 3.472 mV (abs(mean) plus 3 sigma of 30 samples at tt)

The widest pair units of any record are light_fast's, 14.435 um in two rows of six, and the default design's are 14.035 um in two rows of ten, both wider than the 13.93 um units that failed LU.3 before the tap strips. A test design whose record reaches the top of the search space (15 um) was tried with a spec of its own, a 20 pF load with the offset held to 2.75 to 3.2 mV so that only large pairs meet it. The optimizer minimises the supply current, and width costs it phase margin through CI, so its records stopped short of the top. At 3.2 mV and 3.0 mV, with a supply limit of 110 uA, the best trials had units of 13.545 um and 11.04 um. At 2.8 mV (120 trials) and at 2.75 mV with 120 uA (120 trials at commit 23d4b60, and 152 at commit 2c92ed2 before the run was stopped) no trial was feasible, and the nearest, with units of 14.7 um, missed only the rise slew's margin, by 0.7%. The runs at 3.2, 3.0 and 2.8 mV used scratch copies of the spec with ``--config signoff/amp_20p.toml`` on the tree before commit 23d4b60. The top of the search space is drawn by tests/test_layout.py, and Magic's DRC finds it clean, but it is not signed off, which signoff/pending lists.
