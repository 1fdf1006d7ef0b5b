Sizing a spec of your own
=========================

hazsize sizes the two-stage amplifier for any spec that its rows can express, and a new chip's spec goes through the same steps as the default one. This guide takes tests/cases/amp_20p.toml through them, a low-power amplifier on a 20 pF load with a 5 uA reference. Its own limits ask for 70 dB of gain, 2 MHz of unity-gain frequency, 60 deg of phase margin, 1.5 V/us of slew on each edge, an offset within 6 mV and at most 90 uA of supply current.

A design is one name. The spec is specs/NAME.toml, and its ``design`` key must be NAME (a lower-case letter, then lower-case letters, digits and _), since the cell, the record, the views, the build folder and the sign-off configuration all take that name. ``make DESIGN=NAME`` passes the spec to every command. The test designs of this guide keep their specs in tests/cases, where make finds them when specs/ has none of that name, so every command below reads ``DESIGN=amp_20p``.

The spec and its limits
-----------------------

Copy specs/miller_opamp.toml to specs/NAME.toml and set ``design``, the limits file and the bench conditions (load, reference current, common mode and the slew step). The limits file holds the corners and a ``[[spec]]`` row for each figure. The sizing needs one row on each of loop.dc_gain_db, loop.ugf_mhz, loop.pm_deg, slew.rise_v_per_us and slew.fall_v_per_us with a ``min``, op.idd_ua with a ``max``, and op.vos_mv with a ``max``. tests/cases/amp_20p.limits.toml is an example. Every corner's supply and temperature must lie in the spec's ranges, and the spec reader says which one does not.

The tables
----------

``make tables`` sweeps the gm/ID tables of both devices into build/tables (doc/tables.rst). They serve every design, so this runs once on a machine.

The hand sizing
---------------

``make DESIGN=amp_20p size`` sizes the spec with the equation engine and the tables at tt (doc/hand_sizing.rst) and writes build/amp_20p/hand/sizing.toml. It prints each step, then the engine's figures against every row. For amp_20p the procedure's first choice (Cc = 0.5 CL and M6 at the mirror's density) meets every row but one (``make DESIGN=amp_20p size`` at commit 15551d0, in the timing runs below):

.. code-block:: text

   supply_current                   150 uA    target <= 85.5    limit 90     margin      -67%  MISSED

So it tries its other choices, and of the 14 that meet every row it keeps the one with the least current, Cc = 0.2 CL with M6 at gm/ID 15 /V, a 3 um pair and p2 = 1.5 omega_u, which draws 70 uA. Where no choice meets every row, the command writes the closest record with each miss in its header, says what to try, and exits with status 1. The optimizer starts from that record all the same.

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
     - the op, loop and slew decks in build/NAME/benches
   * - ``[[rebuilt]]``
     - the committed netlist and LEF against the ones just built
   * - ``[[corner]]`` ss_hot_low_rc_low
     - ss at the spec's lowest supply and highest temperature with the resistor and the MiM capacitor at their low corner, the project's own corner, which costs the most phase margin
   * - ``[[fault]]``
     - the fixed list of eight faults that every design's sign-off plants

Two of the faults damage the design's own record (Cc at a quarter of its area and M2 at half width), so the command writes their patches from the committed record into tests/faults/NAME. The other six patch the layout generator and the engine and serve every design. So the command runs again after every new record, and a test compares the committed configuration and patches of each test design with what it writes. It refuses to write over a configuration whose first line it did not write, such as the default design's. Without a configuration the optimizer and the record check stop and name this command.

The optimizer
-------------

``make DESIGN=amp_20p optimize`` runs the optimizer (doc/optimizer.rst) from the hand sizing over every corner and writes designs/amp_20p/sizing.toml. Each trial prints its worst margin and the best feasible current so far. The study lives in build/amp_20p/study.sqlite3, so ``make DESIGN=amp_20p optimize TRIALS=300`` adds 180 trials to a 120-trial study, and a study that was stopped goes on from where it stopped. A study with no feasible trial writes build/amp_20p/infeasible/sizing.toml and names the rows that blocked it. For amp_20p the first feasible trial of the default 120 was trial 22, and the best drew 63.6 uA at its worst corner (``hazsize size tests/cases/amp_20p.toml --config tests/cases/project_corners.toml`` at commit fa894fb, which the timing runs below repeated byte for byte).

The record check
----------------

``make DESIGN=amp_20p record-check`` simulates the record's schematic again at every corner and holds each stored figure to 0.5%.

Views, layout and sign-off
--------------------------

``make DESIGN=amp_20p views layout layout-check`` writes the netlist, the bench decks, the layout and its LEF into build/amp_20p and checks the layout's rings, dummies and centroids. ``make DESIGN=amp_20p update-views`` copies the netlist and the LEF into designs/amp_20p, where sign-off compares them with the ones it builds, and both must be committed with the record. ``make DESIGN=amp_20p`` then runs ``signoff run signoff/amp_20p.toml``, and only SIGNOFF PASS is signed off.

Step times
----------

The steps of this guide for amp_20p, each run with ``make`` in a clean clone of commit 15551d0 with an empty HOME, once on 8 cores and once held to two with ``taskset -c 0,1``, the configuration above written in before the optimizer. Both runs wrote a record byte-identical to the committed designs/amp_20p/sizing.toml, and both ended in SIGNOFF PASS after RC extraction, with all 8 items of the spec check passed.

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

Three test designs in tests/cases span the loads and references that the two-stage amplifier is asked for. Their limits are what a chip would ask of each kind of block, and none is one of the locked sizes.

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

The hand sizing of each, its prediction at tt against the optimizer's record measured on the schematic at its worst corner, and the first feasible trial of the default 120 with TPE and with Optuna's RandomSampler (seed 7, the same three warm starts), are below. The hand figures come from ``hazsize size tests/cases/NAME.toml --hand`` at commit e4fbd75. The optimizer's figures are the records' stored figures, from ``hazsize size tests/cases/NAME.toml --config tests/cases/project_corners.toml --workers 2`` at commit fa894fb, with ``--sampler random`` and a study file of its own for the other sampler. ``hazsize record-check`` with the same configuration re-simulated each record within 0.5% at commit 15551d0.

.. list-table::
   :header-rows: 1

   * - Design
     - TPE, first feasible trial of 120
     - RandomSampler, first feasible trial of 120
     - Record's supply current at its worst corner
   * - buffer_1p
     - 17
     - none
     - 281.6 uA (k5 = 7, k7 = 6)
   * - amp_7p
     - none (trial 167 of the study extended to 300)
     - none
     - 148.1 uA (k5 = 6, k7 = 7), from 300 trials
   * - amp_20p
     - 22
     - none
     - 63.6 uA (k5 = 3, k7 = 8)

The hand sizing met every row at tt for all three, yet its record, the optimizer's trial 0, measured below the 60 deg limit at ss_hot_low_rc_low for buffer_1p (57.5 deg) and amp_7p (58.6 deg), and 64.7 deg for amp_20p, just under the optimizer's 65 deg. The engine's phase margin at tt lies 14 to 18 deg above these, about the whole of the hand sizing's 15 deg margin at tt, so the phase margin at the project's corner is what the hand sizing judges least well.

amp_7p found no feasible trial in the default 120. Its least-violating trial, trial 24, missed only the rise slew's margin at ss_hot_low (5.404 V/us against 5.5 V/us). ``--trials 300`` resumed the study, and the first feasible trial was 167. The run was stopped at 259 finished trials and resumed with six workers, and the record names both resume points. The default count missing this case is a listed miss (tests/test_optimize.py), as is light_fast below.

The two specs on which the hand sizing was first checked (doc/hand_sizing.rst) have records from the same command too. tests/cases/heavy_load.toml (10 pF, 5 uA, at most 170 uA) was feasible at trial 0, the hand sizing itself, and the best of 120 trials draws 94.1 uA at fs_hot_high. tests/cases/light_fast.toml (2 pF, 10 uA, 25 MHz) found no feasible trial in 120, where the least-violating one missed the unity-gain frequency's margin at ss_hot_low_rc_low (26.85 against 27.5 MHz) and the rise slew's at ss_hot_low (16.27 against 16.5 V/us). Extended to 300 trials, its first feasible trial was 123, and the record draws 203.0 uA with 74.7 deg at its worst corner. Both runs were at commit 2103767 with ``--workers 4`` and ``--workers 7``, and ``hazsize record-check`` re-simulated both records within 0.5%. So the default count misses two of the five test designs, which are listed misses.

buffer_1p, 1 pF load, 20 uA reference:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 60 dB
     - 71.98 dB
     - 74.67 dB at fs_hot_high
   * - unity_gain_frequency
     - 30 MHz
     - 51.15 MHz
     - 55.87 MHz at ss_hot_low_rc_low
   * - phase_margin
     - 60 deg
     - 75.26 deg
     - 66.01 deg at ss_hot_low_rc_low
   * - slew_rise
     - 20 V/us
     - 54.78 V/us
     - 32.09 V/us at ss_hot_low
   * - slew_fall
     - 20 V/us
     - 54.78 V/us
     - 52.99 V/us at ss_hot_low
   * - supply_current
     - 400 uA
     - 220 uA
     - 281.6 uA at fs_hot_high
   * - offset
     - 8 mV
     - 7.605 mV (4 engine sigmas)
     - 4.848 mV (abs(mean) plus 3 sigma of 30 samples at tt)

amp_7p, 6.8 pF load, 10 uA reference:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 75 dB
     - 88.11 dB
     - 78.89 dB at ss_hot_low
   * - unity_gain_frequency
     - 8 MHz
     - 13.62 MHz
     - 10.99 MHz at ss_hot_low_rc_low
   * - phase_margin
     - 60 deg
     - 75.43 deg
     - 74.43 deg at sf_cold_low
   * - slew_rise
     - 5 V/us
     - 8.191 V/us
     - 6.177 V/us at ss_hot_low
   * - slew_fall
     - 5 V/us
     - 13.55 V/us
     - 12.29 V/us at ss_hot_low
   * - supply_current
     - 200 uA
     - 160 uA
     - 148.1 uA at fs_hot_high
   * - offset
     - 5 mV
     - 4.615 mV (4 engine sigmas)
     - 3.859 mV (abs(mean) plus 3 sigma of 30 samples at tt)

amp_20p, 20 pF load, 5 uA reference:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hand sizing, predicted at tt
     - Optimizer, worst measured
   * - dc_gain
     - 70 dB
     - 94.37 dB
     - 74.96 dB at fs_hot_high
   * - unity_gain_frequency
     - 2 MHz
     - 3.746 MHz
     - 4.031 MHz at ss_hot_low_rc_low
   * - phase_margin
     - 60 deg
     - 79.13 deg
     - 66.48 deg at ss_hot_low_rc_low
   * - slew_rise
     - 1.5 V/us
     - 2.073 V/us
     - 1.690 V/us at ss_hot_low
   * - slew_fall
     - 1.5 V/us
     - 3.499 V/us
     - 3.764 V/us at ss_hot_low
   * - supply_current
     - 90 uA
     - 70 uA
     - 63.61 uA at fs_hot_high
   * - offset
     - 6 mV
     - 5.811 mV (4 engine sigmas)
     - 4.538 mV (abs(mean) plus 3 sigma of 30 samples at tt)
