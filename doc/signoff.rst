Sign-off figures
================

The amplifier is signed off on Magic's RC extraction of its layout (``parasitics = "rc"`` in signoff/miller_opamp.toml), so every row below was simulated with the wire resistance as well as the capacitance of the drawn block. The figures come from ``make`` (``signoff run signoff/miller_opamp.toml``) on the working tree that became commit cd39300, which holds the record of doc/optimizer.rst, sized with the phase margin held 10 deg above its limit at every corner, including fs_cold_high_rc_high, the crossing that the crossings study added (doc/crossings.rst). That run ended in SIGNOFF PASS, with all eight faults caught. The figures of the record before it, sized without that corner, are in the history of this file at commit 6d60473.

Figures at each corner
----------------------

The loop bench drives inp straight from its common-mode source, an ideal voltage source, so the phase margin and the unity-gain frequency here and in The two sizes below hold for a low-impedance source at inp. A resistance in series with inp lowers both, since the input pair's gate capacitance couples the tail, which follows inn, into inp and so into the loop, and a large one takes both below their limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
     - fs_cold_high_rc_high
   * - DC gain (dB)
     - 78.86
     - 75.68
     - 79.88
     - 80.23
     - 76.48
     - 75.68
     - 80.30
   * - UGF (MHz)
     - 18.41
     - 12.93
     - 23.80
     - 25.73
     - 13.04
     - 12.45
     - 34.82
   * - Phase margin (deg)
     - 84.82
     - 87.56
     - 81.87
     - 85.50
     - 79.75
     - 71.30
     - 76.62
   * - Rise slew (V/us)
     - 8.90
     - 8.56
     - 9.22
     - 8.96
     - 8.78
     - 9.19
     - 8.95
   * - Fall slew (V/us)
     - 10.91
     - 9.62
     - 12.50
     - 10.86
     - 10.89
     - 11.93
     - 10.15
   * - Supply current (uA)
     - 131.7
     - 132.1
     - 133.0
     - 129.1
     - 134.1
     - 132.1
     - 133.3

The offset row takes 30 fixed-seed mismatch samples at tt. Their mean plus and minus three sigma runs from -4.85 mV to 2.85 mV, which is a mean of -1.00 mV and a sigma of 1.28 mV. The layout is 14,024 um2.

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
     - 75.68 dB
     - ss_hot_low
     - 5.7 dB
   * - unity_gain_frequency
     - at least 10 MHz
     - 12.45 MHz
     - ss_hot_low_rc_low
     - 2.45 MHz (24%)
   * - phase_margin
     - at least 60 deg
     - 71.30 deg
     - ss_hot_low_rc_low
     - 11 deg
   * - slew_rise
     - at least 5 V/us
     - 8.56 V/us
     - ss_hot_low
     - 3.56 V/us (71%)
   * - slew_fall
     - at least 5 V/us
     - 9.62 V/us
     - ss_hot_low
     - 4.62 V/us (92%)
   * - supply_current
     - at most 250 uA
     - 134.1 uA
     - fs_hot_high
     - 116 uA (46%)
   * - offset
     - within 6 mV
     - 4.85 mV
     - tt, 30 samples
     - 1.15 mV

The DC gain has the least room against its limit, 75.68 dB at ss_hot_low, and of the frequency rows the phase margin and the unity-gain frequency at ss_hot_low_rc_low. Against the record's own schematic figures, extraction costs 1.9 deg of phase margin there (73.21 to 71.30 deg) and 0.78 MHz of unity-gain frequency (13.23 to 12.45 MHz). At the new corner fs_cold_high_rc_high it costs 5.2 deg (81.78 to 76.62 deg), and at sf_cold_low, where the record before lost 6.1 deg, 4.0 deg (89.49 to 85.50 deg). The optimizer held the phase margin 10 deg above its limit on the schematic for this design, because a record sized with 5 deg lost 7.6 deg to extraction at sf_cold_low and failed (design review U11).

The two sizes
-------------

The locked specification has two more sizes of the same amplifier, each with limits of its own: miller_opamp_2p, a fast buffer for a 2 pF load with a 10 uA reference, and miller_opamp_10p, a low-power amplifier for a 10 pF load with a 5 uA reference. Every corner of their limits gives the load and the reference current as the parameters cload and iref, which the benches read, and the project's corners ss_hot_low_rc_low and fs_cold_high_rc_high carry the same values in each configuration. Each is signed off on Magic's RC extraction like the default design, with the same eight faults planted on its own record and layout. The records are those of doc/optimizer.rst (The two sizes' records), sized again after the crossings study found their phase margin below the limit at -40 C with res and cap high (doc/crossings.rst). The figures below come from ``make DESIGN=NAME`` (``signoff run signoff/NAME.toml``) on the working tree that became commit cd39300, and each run ended in SIGNOFF PASS with all eight faults caught. The figures of the records they replaced are in the history of this file at commit 6d60473.

miller_opamp_2p
~~~~~~~~~~~~~~~

The 2 pF size draws 223.9 uA at its worst corner. The offset row's mean plus and minus three sigma of 30 fixed-seed samples at tt runs from -4.55 mV to 2.15 mV, a mean of -1.20 mV and a sigma of 1.12 mV. The layout is 10,327 um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
     - fs_cold_high_rc_high
   * - DC gain (dB)
     - 77.51
     - 74.87
     - 79.05
     - 79.25
     - 74.53
     - 74.87
     - 79.18
   * - UGF (MHz)
     - 43.15
     - 30.47
     - 55.02
     - 58.15
     - 29.93
     - 25.28
     - 82.73
   * - Phase margin (deg)
     - 84.56
     - 87.56
     - 81.34
     - 82.56
     - 82.44
     - 72.69
     - 69.03
   * - Rise slew (V/us)
     - 24.77
     - 22.71
     - 25.93
     - 25.32
     - 23.77
     - 24.36
     - 24.97
   * - Fall slew (V/us)
     - 24.24
     - 21.03
     - 28.91
     - 24.34
     - 35.10
     - 28.35
     - 23.75
   * - Supply current (uA)
     - 214.9
     - 212.6
     - 218.0
     - 205.2
     - 223.9
     - 212.6
     - 218.7

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - dc_gain
     - at least 70 dB
     - 74.53 dB
     - fs_hot_high
     - 4.5 dB
   * - unity_gain_frequency
     - at least 20 MHz
     - 25.28 MHz
     - ss_hot_low_rc_low
     - 5.28 MHz (26%)
   * - phase_margin
     - at least 60 deg
     - 69.03 deg
     - fs_cold_high_rc_high
     - 9 deg
   * - slew_rise
     - at least 10 V/us
     - 22.71 V/us
     - ss_hot_low
     - 12.7 V/us (127%)
   * - slew_fall
     - at least 10 V/us
     - 21.03 V/us
     - ss_hot_low
     - 11 V/us (110%)
   * - supply_current
     - at most 250 uA
     - 223.9 uA
     - fs_hot_high
     - 26.1 uA (10%)

The supply current has the least room against its limit, 223.9 uA, with the DC gain next, 74.53 dB at fs_hot_high. Of the frequency rows the phase margin at the new corner fs_cold_high_rc_high has the least, 69.03 deg after extraction against 78.90 deg on the record's schematic. The spec holds this size's trials 15 deg above the limit on the schematic, because its first record lost 9.7 deg to extraction at sf_cold_low (doc/optimizer.rst). The unity-gain frequency at ss_hot_low_rc_low, which had the least room on the record before, now reads 25.28 MHz against 20 MHz. Holding the new corner cost 25.1 uA of supply current over that record (198.8 to 223.9 uA on the schematic).

miller_opamp_10p
~~~~~~~~~~~~~~~~

The 10 pF size draws 95.7 uA at its worst corner. The offset row's mean plus and minus three sigma of 30 fixed-seed samples at tt runs from -3.66 mV to 4.05 mV, a mean of 0.20 mV and a sigma of 1.29 mV. The layout is 9,916 um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
     - fs_cold_high_rc_high
   * - DC gain (dB)
     - 77.28
     - 75.70
     - 77.74
     - 78.84
     - 74.34
     - 75.70
     - 78.12
   * - UGF (MHz)
     - 9.48
     - 6.61
     - 12.35
     - 13.04
     - 6.65
     - 6.12
     - 17.43
   * - Phase margin (deg)
     - 84.99
     - 87.05
     - 82.56
     - 84.94
     - 81.19
     - 71.62
     - 77.87
   * - Rise slew (V/us)
     - 4.89
     - 4.55
     - 5.17
     - 4.84
     - 4.89
     - 4.78
     - 5.08
   * - Fall slew (V/us)
     - 5.42
     - 4.73
     - 6.26
     - 5.38
     - 5.91
     - 6.18
     - 5.08
   * - Supply current (uA)
     - 92.9
     - 92.0
     - 94.7
     - 90.3
     - 95.7
     - 92.0
     - 95.1

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - dc_gain
     - at least 70 dB
     - 74.34 dB
     - fs_hot_high
     - 4.3 dB
   * - unity_gain_frequency
     - at least 5 MHz
     - 6.12 MHz
     - ss_hot_low_rc_low
     - 1.12 MHz (22%)
   * - phase_margin
     - at least 60 deg
     - 71.62 deg
     - ss_hot_low_rc_low
     - 12 deg
   * - slew_rise
     - at least 3 V/us
     - 4.55 V/us
     - ss_hot_low
     - 1.55 V/us (52%)
   * - slew_fall
     - at least 3 V/us
     - 4.73 V/us
     - ss_hot_low
     - 1.73 V/us (58%)
   * - supply_current
     - at most 120 uA
     - 95.7 uA
     - fs_hot_high
     - 24.3 uA (20%)

The DC gain has the least room against its limit, 74.34 dB at fs_hot_high, and of the frequency rows the unity-gain frequency at ss_hot_low_rc_low, 6.12 MHz against 5 MHz (6.45 MHz on the record's schematic). The phase margin, which had 3.3 deg of room at sf_cold_low on the record before, now keeps 11.6 deg at its worst corner. Holding the new corner cost 11.7 uA of supply current (83.9 to 95.7 uA on the schematic).

Stretch rows
------------

The specification's stretch rows are printed by sign-off and gate nothing. Three benches measure them on the unity-gain buffer at the bench's common mode. The cmrr bench drives the common-mode source in series with both inputs, with a second source of the same signal between out and inn, so the loop holds the DC point while both inputs move together and v(out) is 1/CMRR. It reads at 0.1 Hz, where the loop bench reads the DC gain. The psrr bench puts the signal on vdd and then on vss at 1 kHz, with the input held to ground rather than to vss, and reads the output's ratio to it. The noise bench runs ngspice's noise analysis at 1 kHz from the output to the common-mode source, which refers the output noise to the input. The bench has no switch, so the kit's negative thermal noise of a fully-on nfet_g5v0d10v5 does not arise. A ratio above 200 dB, which is an output that did not move, and a noise figure of zero or below are bench errors.

Each bench was compared once with a second simulation or a hand calculation on the default design's schematic at tt (tests/test_stretch.py). The figures below are those of the present record, from one-off runs of that test's decks on the working tree that became commit ebe18a5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second reading
     - Bound
   * - CMRR
     - 76.69 dB
     - The op bench's offset moves with the common mode by 1/CMRR - 1/(1 + T) in unity feedback. Its slope over 0.1 V plus 1/(1 + T), with T from the loop bench, gives 76.71 dB. Without the second term it reads 89.8 dB.
     - 0.5 dB
   * - PSRR from vdd and vss
     - 98.17 and 93.87 dB at 0.1 Hz
     - The op bench's output moved by 0.1 V of vdd, and of vss, gives 98.16 and 93.99 dB. The bench's 1 kHz figure of vss is 83.02 dB, because the first pole of the open-loop gain lies near 2 kHz.
     - 0.5 dB
   * - Input noise floor at 1 MHz
     - 13.6 nV/rtHz
     - 2 (4 k T gamma / gm1)(1 + gm3 / gm1) with gamma = 2/3 and gm of one side from the operating point (303 uS and 224 uS), plus the 1 kHz figure taken down as 1/f, gives 11.4 nV/rtHz.
     - 25%

The kit's channel noise reads about 19% above the textbook gamma there. The benches were also run on a linear stand-in of the amplifier (tests/cases/standin_stretch.sp), whose four figures are worked out in closed form. Its CMRR and its two PSRR figures (80.0, 94.0 and 88.6 dB) lie 5 dB or more apart, so a bench that swapped two of them would fail.

The figures below come from the sign-off runs of doc/signoff.rst above, ``make DESIGN=NAME`` on the working tree that became commit cd39300, on the extracted netlist of each design. The first runs of the three benches, on the records of commit 6d60473, are in the history of this file at that commit.

Stretch figures of miller_opamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
     - fs_cold_high_rc_high
   * - CMRR (dB)
     - 76.61
     - 73.29
     - 78.15
     - 82.60
     - 72.61
     - 73.29
     - 82.82
   * - PSRR from vdd (dB)
     - 97.86
     - 114.22
     - 101.24
     - 93.91
     - 98.17
     - 114.30
     - 101.32
   * - PSRR from vss (dB)
     - 82.60
     - 79.26
     - 85.08
     - 82.26
     - 79.18
     - 80.75
     - 82.46
   * - Input noise (nV/rtHz)
     - 62.7
     - 67.5
     - 59.7
     - 60.3
     - 67.0
     - 67.5
     - 60.0

Stretch figures of miller_opamp_2p
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
     - fs_cold_high_rc_high
   * - CMRR (dB)
     - 68.57
     - 64.40
     - 71.03
     - 70.56
     - 63.84
     - 64.40
     - 74.02
   * - PSRR from vdd (dB)
     - 81.50
     - 76.11
     - 85.70
     - 77.20
     - 81.85
     - 76.11
     - 86.56
   * - PSRR from vss (dB)
     - 75.97
     - 71.41
     - 78.42
     - 84.73
     - 68.50
     - 71.45
     - 85.62
   * - Input noise (nV/rtHz)
     - 48.7
     - 51.7
     - 46.5
     - 46.8
     - 51.3
     - 51.7
     - 46.8

Stretch figures of miller_opamp_10p
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
     - ss_hot_low_rc_low
     - fs_cold_high_rc_high
   * - CMRR (dB)
     - 95.74
     - 95.84
     - 89.47
     - 85.90
     - 82.48
     - 95.84
     - 92.83
   * - PSRR from vdd (dB)
     - 116.73
     - 100.02
     - 103.93
     - 98.87
     - 96.46
     - 100.03
     - 101.07
   * - PSRR from vss (dB)
     - 74.48
     - 71.27
     - 77.01
     - 76.47
     - 70.38
     - 72.20
     - 74.22
   * - Input noise (nV/rtHz)
     - 84.3
     - 91.0
     - 80.2
     - 81.0
     - 90.1
     - 91.0
     - 80.4

Both PSRR rows are met at every corner by every size, with the least room on the 2 pF size's PSRR from vss at fs_hot_high (68.50 dB against 60 dB).

The CMRR row is met by the default design (72.61 dB at worst, fs_hot_high) and the 10 pF size (82.48 dB at worst, fs_hot_high), and missed by the 2 pF size at four corners, at worst 63.84 dB at fs_hot_high against 70 dB. Its pair is 1.5 um long. On the schematic at fs_hot_high, a tail of twice the length and width (2 um) raises the CMRR by only 0.8 dB, and a pair of twice the length and width (3 um) brings it to 69.7 dB, but the phase margin there falls from 86.2 to 69.8 deg, and this size's phase margin already binds at fs_cold_high_rc_high (69.03 deg after extraction). So the row would need more phase margin bought elsewhere, with more current in M6 (one-off runs of the cmrr, loop and op decks on the record's schematic with the devices changed, on the working tree that became commit cd39300).

The input noise row is missed by every size: at worst 67.5 nV/rtHz for the default design, 51.7 nV/rtHz for the 2 pF size and 91.0 nV/rtHz for the 10 pF size, all at ss_hot_low, against 50 nV/rtHz. The 2 pF size meets it at tt, ff_cold_high, sf_cold_low and fs_cold_high_rc_high. The mirror's flicker noise is 80%, 63% and 91% of the noise power at 1 kHz there (ngspice's noise summary by device on each record's schematic at ss_hot_low, in one-off runs on the working tree that became commit ebe18a5), and the pair's flicker noise most of the rest. Referred to the input, the mirror's flicker noise falls as 1/L^2 at a fixed current and W/L, so the row needs longer mirror devices. On the schematic at ss_hot_low, a mirror of 1.5 times the width and length brings the default design to 50.2 nV/rtHz, one of 1.2 times brings the 2 pF size to 46.1 nV/rtHz, and one of twice the width and length brings the 10 pF size to 52.1 nV/rtHz. The larger gate area lowers the mirror's pole, and the unity-gain frequency at ss_hot_low fell from 13.6 to 10.9 MHz, from 32.4 to 27.3 MHz and from 6.9 to 5.3 MHz (one-off runs of the noise and loop decks with the mirror's devices changed, on the same tree). The unity-gain frequency at ss_hot_low_rc_low already sits within 24%, 26% and 22% of its limit after extraction, so the default design and the 10 pF size would need more pair current, and more supply current, to meet the noise row. Binding rows are not traded for a stretch row, so the records are unchanged and both misses are listed (hazsize:stretch:input_noise and hazsize:stretch:cmrr).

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
