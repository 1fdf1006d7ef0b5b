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

Changes after the first runs
----------------------------

The sizing above met every binding row at the five locked corners on the schematic. At the crossing of the second review's case S1 (ss, 125 C, 3.0 V, res and cap low) it read 61.3 deg of phase margin against 77.6 deg at ss_hot_low, which left nothing for the layout's parasitics. There the low Cc raises the unity-gain frequency, the low Rc moves the zero above p2, and gmII is at its lowest. Both figures come from ``signoff sim signoff/miller_opamp.toml loop --schematic`` on the record of commit 382d8a2, with that crossing added as the corner ss_hot_low_rc_low, which stays in the sign-off configuration.

We raised gmII and the mirror pole rather than Cc. The mirror went to 30/3 um (two units of 15/3 um on each side), which keeps its gate area near 90 um2, and the balance condition then puts M6 at 75/1 um (ten fingers of 7.5 um). The same run on that record (commit b016e3d) read 70.1 deg at the crossing.

The first layout of that record gave an offset sigma of 1.73 mV over 300 mismatch samples after extraction, against 1.53 mV on the schematic (``signoff sim signoff/miller_opamp.toml op --corner tt --samples 300``, with and without ``--schematic``, on the layout of commit d8a04b5). Its 30 samples met the offset row, but an earlier layout of the same sizes, whose devices came out of extraction in another order, read 6.96 mV. Row R1 of the design review asks for abs(vos) plus four sigma within 6 mV, a sigma of 1.5 mV or less. We doubled the input pair to 200/2 um per side (16 units of 12.5/2 um), which takes its share of the sigma from 1.2 mV to 0.85 mV, and raised Cc to 2.5 pF (four units of 17.5 um) so that the larger gmI does not raise the unity-gain frequency at the cost of phase margin. The schematic sigma over 300 samples is now 1.20 mV (``signoff sim signoff/miller_opamp.toml op --schematic --corner tt --samples 300``).

Figures of the committed record
-------------------------------

On the schematic, from ``signoff sim signoff/miller_opamp.toml BENCH --schematic`` (BENCH being op, loop and slew) on the record of commit 6755117:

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
     - 86.1
     - 77.3
     - 87.8
     - 87.8
     - 83.5
     - 77.3
   * - UGF (MHz)
     - 21.9
     - 15.6
     - 28.5
     - 29.5
     - 16.4
     - 15.8
   * - Phase margin (deg)
     - 86.0
     - 87.7
     - 83.1
     - 88.8
     - 79.7
     - 70.6
   * - Rise slew (V/us)
     - 14.0
     - 11.9
     - 16.3
     - 13.9
     - 14.0
     - 14.5
   * - Fall slew (V/us)
     - 14.3
     - 12.4
     - 16.6
     - 14.5
     - 13.9
     - 15.0
   * - Supply (uA)
     - 203.5
     - 204.4
     - 205.6
     - 199.8
     - 206.9
     - 204.4

After extraction of the layout, from ``signoff run signoff/miller_opamp.toml`` at commit 6755117 (the spec table in build/signoff/miller_opamp/spec):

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
     - 86.1
     - 77.3
     - 87.8
     - 87.8
     - 83.5
     - 77.3
   * - UGF (MHz)
     - 20.8
     - 14.8
     - 26.9
     - 28.1
     - 15.5
     - 14.9
   * - Phase margin (deg)
     - 83.6
     - 85.6
     - 80.6
     - 85.8
     - 77.7
     - 69.0
   * - Rise slew (V/us)
     - 11.9
     - 10.3
     - 13.5
     - 11.7
     - 12.0
     - 12.4
   * - Fall slew (V/us)
     - 15.7
     - 13.3
     - 18.5
     - 16.0
     - 15.0
     - 16.2
   * - Supply (uA)
     - 203.5
     - 204.4
     - 205.6
     - 199.8
     - 206.9
     - 204.4

The offset over the 30 fixed-seed samples at tt ranges from -3.93 mV to 4.15 mV as mean plus and minus three sigma after extraction. The layout is 8,996 um2. The rise slew loses most to extraction (13% at ss_hot_low). We have not yet traced which parasitic takes it; the first suspect is the tail, which carries the pair's n-well and follows the input step.
