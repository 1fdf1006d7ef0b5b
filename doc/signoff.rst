Sign-off figures
================

The amplifier is signed off on Magic's RC extraction of its layout (``parasitics = "rc"`` in signoff/miller_opamp.toml), so every row below was simulated with the wire resistance as well as the capacitance of the drawn block. The figures come from ``make`` (``signoff run signoff/miller_opamp.toml``) on the tree of commit b0ec157, which holds the record of doc/optimizer.rst, sized with the phase margin held 10 deg above its limit. That run ended in SIGNOFF PASS, with all eight faults caught.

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
     - 87.62
     - 81.96
     - 89.65
     - 89.07
     - 85.23
     - 81.96
   * - UGF (MHz)
     - 23.90
     - 16.08
     - 30.86
     - 33.72
     - 14.91
     - 11.36
   * - Phase margin (deg)
     - 77.69
     - 86.47
     - 73.55
     - 65.24
     - 86.35
     - 82.14
   * - Rise slew (V/us)
     - 7.85
     - 7.32
     - 8.11
     - 7.89
     - 7.82
     - 7.80
   * - Fall slew (V/us)
     - 7.80
     - 6.86
     - 8.95
     - 7.58
     - 7.99
     - 8.51
   * - Supply current (uA)
     - 123.4
     - 122.3
     - 125.0
     - 118.4
     - 128.3
     - 122.3


The offset row takes 30 fixed-seed mismatch samples at tt. Their mean plus and minus three sigma runs from -3.49 mV to 2.22 mV, which is a mean of -0.64 mV and a sigma of 0.95 mV. The layout is 15,698 um2.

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
     - 81.96 dB
     - ss_hot_low
     - 12.0 dB
   * - unity_gain_frequency
     - at least 10 MHz
     - 11.36 MHz
     - ss_hot_low_rc_low
     - 1.4 MHz (14%)
   * - phase_margin
     - at least 60 deg
     - 65.24 deg
     - sf_cold_low
     - 5.2 deg
   * - slew_rise
     - at least 5 V/us
     - 7.32 V/us
     - ss_hot_low
     - 2.3 V/us (46%)
   * - slew_fall
     - at least 5 V/us
     - 6.86 V/us
     - ss_hot_low
     - 1.9 V/us (37%)
   * - supply_current
     - at most 250 uA
     - 128.3 uA
     - fs_hot_high
     - 121.7 uA (49%)
   * - offset
     - within 6 mV
     - 3.49 mV
     - tt, 30 samples
     - 2.51 mV

The phase margin at sf_cold_low has the least room. Against the record's own schematic figures, extraction costs 6.1 deg of phase margin there (71.34 to 65.24 deg) and 0.63 MHz of unity-gain frequency at ss_hot_low_rc_low (11.99 to 11.36 MHz), and moves the slew and the current by 6% or less. The optimizer held the phase margin 10 deg above its limit on the schematic for this design, because the record sized with 5 deg lost 7.6 deg to extraction at the same corner and failed (design review U11).

The two sizes
-------------

The locked specification has two more sizes of the same amplifier, each with limits of its own: miller_opamp_2p, a fast buffer for a 2 pF load with a 10 uA reference, and miller_opamp_10p, a low-power amplifier for a 10 pF load with a 5 uA reference. Every corner of their limits gives the load and the reference current as the parameters cload and iref, which the benches read, and the project's corner ss_hot_low_rc_low carries the same values in each configuration. Each is signed off on Magic's RC extraction like the default design, with the same eight faults planted on its own record and layout. The records are those of doc/optimizer.rst (The two sizes' records). The figures below come from ``make DESIGN=NAME`` (``signoff run signoff/NAME.toml``) on the working tree that became commit 2213f62, and each run ended in SIGNOFF PASS with all eight faults caught. .ci/run on a clean clone of commit 2213f62 (on two cores) signed both off again with the same figures to every printed digit (doc/ci_times.rst).

miller_opamp_2p
~~~~~~~~~~~~~~~

The 2 pF size draws 198.7 uA at its worst corner. The offset row's mean plus and minus three sigma of 30 fixed-seed samples at tt runs from -4.60 mV to 3.75 mV, a mean of -0.42 mV and a sigma of 1.39 mV. The layout is 12,025 um2.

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
     - 77.00
     - 75.40
     - 77.63
     - 78.57
     - 74.31
     - 75.40
   * - UGF (MHz)
     - 35.67
     - 24.04
     - 46.68
     - 57.08
     - 23.23
     - 20.91
   * - Phase margin (deg)
     - 92.73
     - 97.21
     - 88.60
     - 81.59
     - 91.69
     - 81.98
   * - Rise slew (V/us)
     - 24.00
     - 20.52
     - 26.68
     - 23.46
     - 22.93
     - 26.50
   * - Fall slew (V/us)
     - 17.66
     - 15.55
     - 18.77
     - 12.33
     - 18.34
     - 21.03
   * - Supply current (uA)
     - 193.5
     - 191.7
     - 196.4
     - 188.2
     - 198.7
     - 191.7

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - dc_gain
     - at least 70 dB
     - 74.31 dB
     - fs_hot_high
     - 4.3 dB
   * - unity_gain_frequency
     - at least 20 MHz
     - 20.91 MHz
     - ss_hot_low_rc_low
     - 0.91 MHz (4.6%)
   * - phase_margin
     - at least 60 deg
     - 81.59 deg
     - sf_cold_low
     - 21.6 deg
   * - slew_rise
     - at least 10 V/us
     - 20.52 V/us
     - ss_hot_low
     - 10.5 V/us (105%)
   * - slew_fall
     - at least 10 V/us
     - 12.33 V/us
     - sf_cold_low
     - 2.3 V/us (23%)
   * - supply_current
     - at most 250 uA
     - 198.7 uA
     - fs_hot_high
     - 51.3 uA (21%)
   * - offset
     - within 6 mV
     - 4.60 mV
     - tt, 30 samples
     - 1.40 mV

The unity-gain frequency at ss_hot_low_rc_low has the least room. Extraction costs it 1.47 MHz there (22.38 MHz on the record's schematic), 6.6%, more than the default design loses, since the layout's own capacitance is a larger part of a 2 pF load. The phase margin has 21.6 deg of room: the spec holds this size's trials 15 deg above the limit on the schematic, because the record sized with the optimizer's 5 deg lost 9.7 deg to extraction at sf_cold_low (doc/optimizer.rst).

The falling slew at sf_cold_low reads 12.33 V/us after extraction against 19.50 V/us on the schematic, and most of that gap is the bench's 5 ns step. The extracted output dips through Cc to 0.56 V, past the far level, within 3 ns of the input edge, rebounds to 0.85 V and then slews. At the 5 ns step ngspice draws a stall at about 0.74 V where a 0.5 ns step draws a steady fall, and the bench reads the last ramp from there. The same deck with its step set to 0.5 ns reads 17.99 V/us and at 1 ns 17.93 V/us (the sf_cold_low deck of ``signoff sim signoff/miller_opamp_2p.toml slew --corner sf_cold_low`` on the working tree of commit 2213f62, run again with only its step changed). The figure that sign-off judges is the low one, and the row is met with it. The 5 ns step stays a listed miss (hazsize:slew:print_step).

miller_opamp_10p
~~~~~~~~~~~~~~~~

The 10 pF size draws 83.9 uA at its worst corner. The offset row's mean plus and minus three sigma of 30 fixed-seed samples at tt runs from -3.11 mV to 2.31 mV, a mean of -0.40 mV and a sigma of 0.90 mV. The layout is 11,243 um2.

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
     - 82.58
     - 78.74
     - 83.54
     - 83.97
     - 80.06
     - 78.74
   * - UGF (MHz)
     - 12.19
     - 8.69
     - 15.29
     - 16.63
     - 8.06
     - 6.84
   * - Phase margin (deg)
     - 70.66
     - 76.92
     - 67.59
     - 63.27
     - 75.85
     - 71.99
   * - Rise slew (V/us)
     - 4.76
     - 4.53
     - 4.90
     - 4.73
     - 4.74
     - 4.83
   * - Fall slew (V/us)
     - 4.46
     - 3.94
     - 5.15
     - 4.37
     - 4.53
     - 5.00
   * - Supply current (uA)
     - 82.3
     - 82.8
     - 83.4
     - 80.5
     - 83.9
     - 82.8

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - dc_gain
     - at least 70 dB
     - 78.74 dB
     - ss_hot_low
     - 8.7 dB
   * - unity_gain_frequency
     - at least 5 MHz
     - 6.84 MHz
     - ss_hot_low_rc_low
     - 1.84 MHz (37%)
   * - phase_margin
     - at least 60 deg
     - 63.27 deg
     - sf_cold_low
     - 3.3 deg
   * - slew_rise
     - at least 3 V/us
     - 4.53 V/us
     - ss_hot_low
     - 1.53 V/us (51%)
   * - slew_fall
     - at least 3 V/us
     - 3.94 V/us
     - ss_hot_low
     - 0.94 V/us (31%)
   * - supply_current
     - at most 120 uA
     - 83.9 uA
     - fs_hot_high
     - 36.1 uA (30%)
   * - offset
     - within 6 mV
     - 3.11 mV
     - tt, 30 samples
     - 2.89 mV

The phase margin at sf_cold_low has the least room. Extraction costs 6.8 deg there (70.06 deg on the record's schematic), and the spec holds this size's trials 10 deg above the limit, because the record sized with 5 deg lost 7.2 deg at the same corner and kept only 1.8 deg (doc/optimizer.rst). The first layout of this record broke met2.2 where two stage1 wires met the channel line 35 nm apart; the floorplan now joins such wires (design review U13).

Slew measurement
----------------

The slew bench steps the unity-gain buffer between 0.4 V and 1.4 V with 1 ns edges and reads each edge between the 20% and 80% levels of the output's step (0.6 V and 1.2 V at the default spec). The input rises 2 us into the run and falls 8 us after its rising edge, and the run ends 4 us after the falling edge. The output's two levels are sampled 100 ns before each input edge, and each edge is looked for from that point on. The three times are STEP_DELAY, STEP_WIDTH and STEP_SETTLE in the bench writer, and slew.sp works out every sample time and window from them.

Each edge is read on its last ramp. A fast output can be carried into the band, or across it, through Cc within a few nanoseconds of the input edge, and it then turns back or stalls before it slews (design review T1). The bench finds the last crossing of the far level, and before it the last point where the output moved its way at under a tenth of its speed at that crossing. That point is the turn, where the last ramp starts. The ramp is read from where the near level would sit had the step started at the turn, which at the default spec lies 20% of the way from the turn to the settled level, or from the near level itself when that lies further on. A ramp that starts at the settled level is therefore read between the usual 20% and 80% levels.

For example, at tt and 5 pF the falling output of the record committed at commit 23d4b60 drops from 1.40 V to 1.05 V within 4 ns of the input edge, rebounds to about 1.10 V and then slews. The turn lies at 1.09 V, so the bench reads the edge from 1.09 V - 0.2 x (1.09 V - 0.40 V) = 0.95 V down to 0.6 V, at 10.59 V/us on the schematic.

The bench prints an error and no figure for the shapes below, so the row fails.

.. list-table::
   :header-rows: 1

   * - Shape
     - Limit
     - Stand-in in tests/cases
   * - The output does not follow the step
     - The output's step is under half of the input's
     - standin_short_step.sp
   * - The falling output is too slow for its window
     - The output is above the far level when the run ends
     - standin_slow.sp with less fall current
   * - Ringing after the slew
     - The turn lies past the middle of the band, and the output had passed the far level before it, no sooner than half the time that the last ramp takes over the band
     - standin_ringing.sp
   * - A stall close to the far level, or a spike across the band whose rebound stops short of it
     - The read covers less than a tenth of the band
     - standin_stall.sp, standin_rebound.sp
   * - A slope that is no slew rate
     - The slope is zero or negative, or not below the input edge's own (1000 V/us)
     - standin_ramp.sp with 0.99 ns ramps
   * - An output that is still moving when its low level is sampled
     - No turn lies between that sample and the far level, so the measure fails
     - standin_moving.sp

A turn back into the far half of the band after the output has passed the far level is read as feed-through when that pass came within half the time that the last ramp takes over the whole band, and refused otherwise, because ringing after the slew has the same shape but passes the far level only by slewing there. Feed-through passes the far level within a few nanoseconds of the input edge. The first version of this bench refused every turn past the middle after a pass, and so refused light_fast's extracted falling edge at sf_cold_low, whose feed-through dips to 0.5996 V, just past the far level, and turns at 0.79 V, in sign-off at commit 23d4b60. In the default studies of that commit the same refusal failed 52 of the 480 trials of amp_7p, buffer_1p, heavy_load and light_fast (10, 26, 7 and 9, counted in the trials' run logs of ``make study-check``). The shallow rebound is the spike of standin_spike.sp with rebounds that stop 0.1 V inside the far level (0.7 V on the falling edge), followed by ramps of 5 V/us and 4 V/us. The previous measure, from the first crossing of the near level to the last crossing of the far level, read its falling edge as 0.6 V / 28.56 ns = 21 V/us. Read from the turn, it leaves 0.04 V of each ramp, under a tenth of the band, so it is refused. A turn with no earlier crossing of the far level is read wherever it lies in the band, as long as a tenth of the band is left. amp_7p's falling output at sf_cold_low dips to 0.69 V through Cc, turns at 0.87 V, just past the middle of the band, and is read at 11.32 V/us (the schematic of its record at commit 23d4b60, in a one-off run of the slew deck).

The bench's tests run it on these stand-ins and on others, each with its figures worked out by hand. A clamp current into the load must read as I/C within 2%, including 0.3 V/us on both edges, whose falling edge passes 0.6 V 2.67 us after the input edge and so needs most of its window. The spike of standin_spike.sp, which rebounds to just inside the near level, must read its ramps of 5 and 4 V/us within 0.5%. Each limit in the table is tried just inside and just past it, except the zero slope, which a read from the near level to the far level cannot give.

Against the previous measure the rising figures are unchanged, and a falling figure moves either way. Where the feed-through dip covers little of the band and the rebound takes time, as for the default design's record at commit 23d4b60, the previous measure read the edge low. Where the dip covers most of the band, as amp_7p's does down to 0.69 V, it read the edge high (14.06 V/us stored in its record at tt, and 11.61 V/us with this bench, both for its record at commit 23d4b60 in a one-off run). The record check of the default design's record with this bench (``hazsize record-check specs/miller_opamp.toml`` at commit 23d4b60, before the records were sized again) read the falling figures below on the schematic, and every other stored figure unchanged.

.. list-table::
   :header-rows: 1

   * - Fall slew (V/us), schematic
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
   * - Stored in the record (previous measure)
     - 9.93
     - 8.71
     - 11.34
     - 10.14
     - 9.59
     - 10.26
   * - Last ramp
     - 10.59
     - 9.28
     - 12.17
     - 10.54
     - 10.55
     - 11.56

The bench's 5 ns step reads the committed record's slopes within 0.2% of a 0.5 ns step at tt (tests/test_benches.py). An edge that crosses the band in a few steps reads low, however. buffer_1p's falling edge at ss_hot_low passes the band in about 10 ns and reads 48.8 V/us against 51.9 V/us at 0.5 ns, 6% under, and that test lists it as a miss. The same comparison of every test design at all six corners, run outside the tests, found buffer_1p's falling edge 1.2% to 6.0% low, amp_7p's 1.1% to 2.4% low and light_fast's up to 1.7% low, and every other figure within 0.8%.

Before the last-ramp reading, the bench measured from the first crossing of the near level to the last crossing of the far level (commit a45e413), and before that from the first crossings of both levels. At 100 fF the older measures read as follows.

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

At 100 fF the falling output drops from 1.40 V to 0.57 V within 3 ns of the input edge, rebounds to 1.05 V and then slews at about 11 V/us down to 0.4 V. These runs used the slew deck of each commit with the load changed to 100 fF, on sign-off's extracted netlist and tt header from ``.ci/run`` on a clean clone of commit b8273a3. The last-ramp reading has not been run on the extracted netlist at 100 fF. On the schematic at 100 fF and tt, in a run outside the tests, it reads 10.76 V/us rising and 10.31 V/us falling, as the previous measure does to four digits.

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
