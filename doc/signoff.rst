Sign-off figures
================

The amplifier is signed off on Magic's RC extraction of its layout (``parasitics = "rc"`` in signoff/miller_opamp.toml), so every row below was simulated with the wire resistance as well as the capacitance of the drawn block. The figures come from ``.ci/run`` on a clean clone of commit 100c41d, which holds the optimized record (doc/optimizer.rst) with the pair and the mirror in common centroid. That run ended in SIGNOFF PASS and took 194 s on 8 cores. ``.ci/run`` on a clean clone of commit 865f02b, with the slew bench that reads past feed-through (below) and the floating-ring fault added, gave the same figures to the digits shown and SIGNOFF PASS, with all eight faults caught.

Figures at each corner
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
   * - DC gain (dB)
     - 79.16
     - 75.88
     - 80.16
     - 80.55
     - 76.75
     - 75.88
   * - UGF (MHz)
     - 18.23
     - 12.85
     - 23.40
     - 25.55
     - 12.56
     - 11.64
   * - Phase margin (deg)
     - 79.84
     - 83.10
     - 77.11
     - 78.52
     - 76.54
     - 68.14
   * - Rise slew (V/us)
     - 7.02
     - 7.10
     - 7.20
     - 7.02
     - 7.03
     - 7.37
   * - Fall slew (V/us)
     - 10.30
     - 8.95
     - 11.87
     - 10.58
     - 9.85
     - 10.52
   * - Supply (uA)
     - 100.9
     - 101.0
     - 101.8
     - 99.1
     - 102.5
     - 101.0

The offset row takes 30 fixed-seed mismatch samples at tt. Their mean plus and minus three sigma runs from -4.43 mV to 4.52 mV, which is a mean of 0.04 mV and a sigma of 1.49 mV. The layout is 8,762 um2.

Margins
-------

Each row's worst figure over the corners, and how far it sits inside its limit:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - dc_gain
     - at least 70 dB
     - 75.88 dB
     - ss_hot_low
     - 5.9 dB
   * - unity_gain_frequency
     - at least 10 MHz
     - 11.64 MHz
     - ss_hot_low_rc_low
     - 1.6 MHz (16%)
   * - phase_margin
     - at least 60 deg
     - 68.14 deg
     - ss_hot_low_rc_low
     - 8.1 deg
   * - slew_rise
     - at least 5 V/us
     - 7.02 V/us
     - tt
     - 2.0 V/us (40%)
   * - slew_fall
     - at least 5 V/us
     - 8.95 V/us
     - ss_hot_low
     - 3.9 V/us (79%)
   * - supply_current
     - at most 250 uA
     - 102.5 uA
     - fs_hot_high
     - 147.5 uA (59%)
   * - offset
     - within 6 mV
     - 4.52 mV
     - tt, 30 samples
     - 1.48 mV

The unity-gain frequency and the phase margin at ss_hot_low_rc_low have the least room, which is where the optimizer's search for less current stopped (doc/optimizer.rst). Against the record's own schematic figures, extraction costs 0.64 MHz of unity-gain frequency and 1.5 deg of phase margin at that corner.

Slew measurement
----------------

The slew bench steps the unity-gain buffer between 0.4 V and 1.4 V with 1 ns edges and reads each edge between the 20% and 80% levels of the output's step. Each edge runs from the first crossing of the near level to the last crossing of the far level before the input's next edge. A fast output can overshoot both levels through Cc within a few nanoseconds of the input edge and rebound before it slews (design review T1). With first crossings on both levels, that spike was read as the slew rate. With the last crossing of the far level, the reading includes the slow slope that follows. A slope that is zero, negative or not below the input edge's own (1000 V/us) is printed as a bench error and no figure, so the row fails.

At 5 pF the two measures agree. Both give 7.017 V/us rising and 10.30 V/us falling at tt on the extracted netlist, and the record check read every stored slew figure unchanged at all six corners (``make record-check`` at commit a45e413). At 100 fF they part:

.. list-table::
   :header-rows: 1

   * - Measure at tt, extracted, 100 fF
     - Rising (V/us)
     - Falling (V/us)
   * - first crossing of both levels (before commit a45e413)
     - 9.55
     - 508
   * - first crossing of the near level to the last of the far level
     - 9.55
     - 10.72
   * - I5/(Cc + CI) from the engine's bias point (30 uA, 2.501 pF and 0.229 pF)
     - 10.99
     - 10.99

At 100 fF the falling output drops from 1.40 V to 0.57 V within 3 ns of the input edge, rebounds to 1.05 V and then slews at about 11 V/us down to 0.4 V. The falling figure lies 2.5% under the first stage's I5/(Cc + CI), and the rising one 13% under it. These runs used the slew deck of each commit with the load changed to 100 fF, on sign-off's extracted netlist and tt header from ``.ci/run`` on a clean clone of commit b8273a3. The bench's 5 ns print step reads both slopes within 0.04% of a 0.5 ns step at 5 pF, and within 0.9% at 100 fF, in the same runs.

The bench's own tests run it on stand-ins. A clamp current into the load must read as I/C within 2% (tests/test_benches.py). A spike past both levels followed by a ramp of 5 V/us rising and 4 V/us falling must read the values worked out from its breakpoints (5.28 and 4.25 V/us) within 0.5%. Ramps of 0.99 ns, just faster than the input edge, must give a bench error on either edge, and ramps of 1.01 ns must be read.

The first cut
-------------

The hand-written first cut was signed off the same way at commit 8182e78, at 204 uA.

Figures of the first cut at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
   * - DC gain (dB)
     - 86.00
     - 77.21
     - 87.70
     - 87.70
     - 83.44
     - 77.21
   * - UGF (MHz)
     - 20.45
     - 14.66
     - 26.43
     - 27.43
     - 15.33
     - 14.80
   * - Phase margin (deg)
     - 82.85
     - 85.06
     - 79.62
     - 85.02
     - 77.10
     - 68.47
   * - Rise slew (V/us)
     - 11.87
     - 10.32
     - 13.44
     - 11.67
     - 11.97
     - 12.39
   * - Fall slew (V/us)
     - 15.64
     - 13.25
     - 18.42
     - 15.95
     - 14.98
     - 16.18
   * - Supply (uA)
     - 203.6
     - 204.5
     - 205.7
     - 199.9
     - 207.0
     - 204.5

The offset row takes 30 fixed-seed mismatch samples at tt. Their mean plus and minus three sigma runs from -3.72 mV to 3.55 mV, which is a mean of -0.09 mV and a sigma of 1.21 mV.

Margins of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

Each row's worst figure over the corners, and how far it sits inside its limit:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - dc_gain
     - at least 70 dB
     - 77.21 dB
     - ss_hot_low_rc_low
     - 7.2 dB
   * - unity_gain_frequency
     - at least 10 MHz
     - 14.66 MHz
     - ss_hot_low
     - 4.7 MHz (47%)
   * - phase_margin
     - at least 60 deg
     - 68.47 deg
     - ss_hot_low_rc_low
     - 8.5 deg
   * - slew_rise
     - at least 5 V/us
     - 10.32 V/us
     - ss_hot_low
     - 5.3 V/us (106%)
   * - slew_fall
     - at least 5 V/us
     - 13.25 V/us
     - ss_hot_low
     - 8.3 V/us (165%)
   * - supply_current
     - at most 250 uA
     - 207.0 uA
     - fs_hot_high
     - 43.0 uA (17%)
   * - offset
     - within 6 mV
     - -3.72 mV
     - tt, 30 samples
     - 2.28 mV

The phase margin at ss_hot_low_rc_low has the least room, as it had on the schematic, where it read 70.6 deg (doc/hand_sizing.rst).

RC against capacitance-only extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This comparison was made on the first cut. To see what the wire resistance costs, commit 8182e78 was signed off once more with the ``parasitics`` line taken out, which is capacitance-only extraction (``signoff run signoff/miller_opamp.toml --only spec`` on a clean clone of commit 8182e78 so edited). The worst figures of the two runs:

.. list-table::
   :header-rows: 1

   * - Row
     - C only
     - RC
   * - dc_gain (dB)
     - 77.32
     - 77.21
   * - unity_gain_frequency (MHz)
     - 14.82
     - 14.66
   * - phase_margin (deg)
     - 69.04
     - 68.47
   * - slew_rise (V/us)
     - 10.33
     - 10.32
   * - slew_fall (V/us)
     - 13.28
     - 13.25
   * - supply_current (uA)
     - 206.9
     - 207.0
   * - offset, worst of mean plus and minus three sigma (mV)
     - -3.73
     - -3.72

The resistance costs 0.57 deg of phase margin and 0.16 MHz of unity-gain frequency at the worst corners, and moves the other rows by 0.2% or less. It also makes the spec check far slower, 87 s against 12 s on 8 cores in these two runs.
