Hand sizing of the first cut
============================

The first sizing record was written from the short calculation below, before any simulation of the amplifier. It uses the square law with parameters we assume for the 5 V devices, and the formulas of Operational Amplifiers II, Part 7.C and Part 7.A. The equation engine (doc/engine.rst) and the gm/ID tables (doc/tables.rst) exist now, and the hand sizing that uses them comes in a later issue.

Assumed device parameters
-------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - nfet_g5v0d10v5
     - pfet_g5v0d10v5
   * - mu Cox
     - 120 uA/V2
     - 35 uA/V2
   * - Cox (tox 11.75 nm)
     - 2.9 fF/um2
     - 2.9 fF/um2
   * - Early voltage per um of L
     - 10 V
     - 10 V
   * - Pelgrom coefficient
     - 8.2 mV um
     - 12 mV um

The Pelgrom coefficients are the kit's per-device values in models_global.spice, so a pair of devices of area WL each differs by sqrt(2) A / sqrt(WL). The other three rows are round numbers that a designer would start from. They are not fitted to the kit.

Choices
-------

The reference is 10 uA, and every bias current is an integer multiple of it so that the current-source row can be drawn from equal units.

#. **Cc = 2 pF**, about 0.4 of the 5 pF load, a usual start for 60 deg or more with the second pole near twice the unity-gain frequency. It is four square MiM units of 15.7 um (2 fF/um2 on the side plus 0.15 um), 2.01 pF.
#. **Tail current.** The rise slew is about I5/(Cc + CI). With cap high at ss (Cc about 14% larger) and a threefold margin on 5 V/us, I5 must be at least 3 x 5 V/us x 2.3 pF = 35 uA, so **k5 = 4** (40 uA).
#. **Input pair.** The unity-gain frequency is gmI/Cc. Asking for 12.5 MHz with cap high gives gmI >= 2 pi x 12.5 MHz x 2.3 pF = 180 uS at 20 uA per side, a gm/ID of 9 /V. In the square law W/L = 50 gives \|VOV\| = sqrt(2 x 20 uA / (35 uA/V2 x 50)) = 0.15 V, near moderate inversion, where we expect gm/ID close to 10 /V, so gmI is about 200 uS. The pair is **W/L = 100/2 um** per side, drawn as 8 units of 12.5/2 um on each side.
#. **Offset.** The input-referred sigma is sqrt(2 x 12^2 / (W1 L1) + (gm3/gm1)^2 x 2 x 8.2^2 / (W3 L3)) in mV. The sketch in the design review had 2.94 mV, and row R1 asks for about three times its area. With 200 um2 per input device, 80 um2 per mirror device and gm3/gm1 near 0.7, the sigma is sqrt(1.44 + 0.82) = 1.5 mV, so three sigma is 4.5 mV against the 6 mV limit.
#. **Mirror.** The mirror is held in strong inversion to keep gm3/gm1 low. At W/L = 20/4 um, \|VOV\| = sqrt(40 uA / (120 uA/V2 x 5)) = 0.26 V and gm3 = 155 uS. Two units of 10/4 um on each side.
#. **Second stage.** For the second pole near 30 MHz with a 5 pF load, gmII must be about 1 mS. At a \|VOV\| of 0.26 V that needs 150 uA, so **k7 = 15**. The supply current is then (1 + k5 + k7) x 10 uA = 200 uA against the 250 uA limit.
#. **M6 from the balance condition.** Systematic offset is zero when (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 2 k7/k5 = 7.5, so (W/L)6 = 37.5. We take L6 = 1 um, shorter than the mirror, to keep CI small. That gives **W6 = 37.5 um**, five fingers of 7.5 um, and gmII = 2 x 150 uA / 0.26 V = 1.15 mS.
#. **Current-source units.** M8, M5 and M7 share a unit of 10/2 um, so \|VOV\| = sqrt(20 uA / (35 uA/V2 x 5)) = 0.34 V and the tail keeps about 0.4 V of headroom at the 1.4 V top of the slew step.
#. **Nulling resistor.** CI is about 0.2 pF (gate of M6 and the drains on stage1) and CII about 5 pF. The second pole is p2 = gmII Cc / (Cc CI + Cc CII + CI CII) = 2.0e8 rad/s (32 MHz). The pole-zero cancelling value is (CI + CII + Cc) / (gmII Cc) = 3.1 kOhm. We take res_xhigh_po of 1.41 x 2.5 um, about 3.7 kOhm at 2 kOhm/sq with the heads, a little above the cancelling value so that the zero stays at or below p2 when gmII falls at 125 C.

Expected figures at tt
----------------------

.. list-table::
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

The layout first drew the mirror as ABAB in one row, which puts the centroids of M3 and M4 one unit pitch apart. It is now drawn ABBA, and the pair as two rows, the second the first reversed, so that each side of both groups shares one centroid (commit 8bdb406). The record therefore takes only even unit counts in M1, M2 and the mirror.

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

After capacitance-only extraction of the first layout, from ``signoff run signoff/miller_opamp.toml`` at commit 6755117 (the spec table in build/signoff/miller_opamp/spec). Sign-off has since moved to RC extraction and the common-centroid mirror, and doc/signoff.rst gives the figures of that run.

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
