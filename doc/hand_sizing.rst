Hand sizing of the first cut
============================

The first sizing record was written from the short calculation below, before any simulation of the amplifier. It uses the square law with parameters we assume for the 5 V devices, and the formulas of Operational Amplifiers II, Part 7.C and Part 7.A. The equation engine will replace it in a later issue.

Assumed device parameters
-------------------------

=====.. list-table::
   :header-rows: 1

   * - Figure
     - Estimate
     - Value
   * - DC gain
     - gmI/(gds2 + gds4) x gmII/(gds6 + gds7)
     - 120 x 44, 74 dB
   * - Unity-gain frequency
     - gmI/(2 pi Cc)
     - 16 MHz
   * - Phase margin
     - 90 deg, less the 1/(Rc CI) pole (4 deg) and the mirror's pole-zero pair (6 deg)
     - about 80 deg
   * - Slew rate
     - min(I5/(Cc + CI), I7/(Cc + CL))
     - 18 V/us
   * - Supply current
     - 20 x 10 uA
     - 200 uA
   * - Offset, three sigma
     - as above
     - 4.5 mV

The gain estimate has the least margin, because the Early voltage we assumed is a guess.

Change after the first schematic runs
-------------------------------------

The sizing above met every binding row at the five locked corners on the schematic. At the crossing of the second review's case S1 (ss, 125 C, 3.0 V, res and cap low) it read 61.3 deg of phase margin against 77.6 deg at ss_hot_low, which left nothing for the layout's parasitics. There the low Cc raises the unity-gain frequency, the low Rc moves the zero above p2, and gmII is at its lowest. Both figures come from ``signoff sim signoff/miller_opamp.toml loop --schematic`` on the record of commit 382d8a2, with that crossing added as the corner ss_hot_low_rc_low.

We raised gmII and the mirror pole rather than Cc, which would lower the unity-gain frequency and slew rate at every corner. The mirror went to 30/3 um (two units of 15/3 um on each side), which keeps its gate area near 90 um2, and the balance condition then puts M6 at 75/1 um (ten fingers of 7.5 um). The same run on the record as committed now reads 70.1 deg at the crossing. The crossing stays in the sign-off configuration as a corner of the project's own.

Schematic figures of the committed record
-----------------------------------------

From ``signoff sim signoff/miller_opamp.toml BENCH --schematic`` (BENCH being op, loop and slew), before extraction:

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
     - 85.9
     - 76.6
     - 87.7
     - 87.7
     - 83.2
     - 76.6
   * - UGF (MHz)
     - 20.0
     - 14.6
     - 26.2
     - 25.2
     - 15.9
     - 15.9
   * - Phase margin (deg)
     - 85.7
     - 86.6
     - 83.1
     - 91.1
     - 78.5
     - 70.1
   * - Rise slew (V/us)
     - 17.0
     - 14.6
     - 19.4
     - 16.9
     - 16.9
     - 17.6
   * - Fall slew (V/us)
     - 17.5
     - 15.1
     - 20.3
     - 17.7
     - 17.5
     - 19.4
   * - Supply (uA)
     - 203.4
     - 204.2
     - 205.5
     - 199.7
     - 206.8
     - 204.2

The 30 mismatch samples at tt give an offset sigma of 1.5 mV and a range of -2.3 mV to 3.7 mV.
