Hand sizing of the first cut
============================

The first sizing record was written from the short calculation below, before any simulation of the amplifier. It uses the square law with parameters we assume for the 5 V devices, and the formulas of Operational Amplifiers II, Part 7.C and Part 7.A. The equation engine will replace it in a later issue.

Assumed device parameters
-------------------------

=========================  ================  ================
Parameter                  nfet_g5v0d10v5    pfet_g5v0d10v5
=========================  ================  ================
mu Cox                     120 uA/V2         35 uA/V2
Cox (tox 11.75 nm)         2.9 fF/um2        2.9 fF/um2
Early voltage per um of L  10 V              10 V
Pelgrom coefficient        8.2 mV um         12 mV um
=========================  ================  ================

The Pelgrom coefficients are the kit's per-device values in models_global.spice, so a pair of devices of area WL each differs by sqrt(2) A / sqrt(WL). The other three rows are round numbers that a designer would start from. They are not fitted to the kit.

Choices
-------

The reference is 10 uA, and every bias current is an integer multiple of it so that the current-source row can be drawn from equal units.

#. **Cc = 2 pF**, about 0.4 of the 5 pF load, a usual start for 60 deg or more with the second pole near twice the unity-gain frequency. It is four square MiM units of 15.7 um (2 fF/um2 on the side plus 0.15 um), 2.01 pF.
#. **Tail current.** The rise slew is about I5/(Cc + CI). With cap high at ss (Cc about 14% larger) and a threefold margin on 5 V/us, I5 must be at least 3 x 5 V/us x 2.3 pF = 35 uA, so **k5 = 4** (40 uA).
#. **Input pair.** The unity-gain frequency is gmI/Cc. Asking for 12.5 MHz with cap high gives gmI >= 2 pi x 12.5 MHz x 2.3 pF = 180 uS at 20 uA per side, a gm/ID of 9 /V. In the square law W/L = 50 gives |VOV| = sqrt(2 x 20 uA / (35 uA/V2 x 50)) = 0.15 V, near moderate inversion, where we expect gm/ID close to 10 /V, so gmI is about 200 uS. The pair is **W/L = 100/2 um** per side, drawn as 8 units of 12.5/2 um on each side.
#. **Offset.** The input-referred sigma is sqrt(2 x 12^2 / (W1 L1) + (gm3/gm1)^2 x 2 x 8.2^2 / (W3 L3)) in mV. The sketch in the design review had 2.94 mV, and row R1 asks for about three times its area. With 200 um2 per input device, 80 um2 per mirror device and gm3/gm1 near 0.7, the sigma is sqrt(1.44 + 0.82) = 1.5 mV, so three sigma is 4.5 mV against the 6 mV limit.
#. **Mirror.** The mirror is held in strong inversion to keep gm3/gm1 low. At W/L = 20/4 um, |VOV| = sqrt(40 uA / (120 uA/V2 x 5)) = 0.26 V and gm3 = 155 uS. Two units of 10/4 um on each side.
#. **Second stage.** For the second pole near 30 MHz with a 5 pF load, gmII must be about 1 mS. At a |VOV| of 0.26 V that needs 150 uA, so **k7 = 15**. The supply current is then (1 + k5 + k7) x 10 uA = 200 uA against the 250 uA limit.
#. **M6 from the balance condition.** Systematic offset is zero when (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 2 k7/k5 = 7.5, so (W/L)6 = 37.5. We take L6 = 1 um, shorter than the mirror, to keep CI small. That gives **W6 = 37.5 um**, five fingers of 7.5 um, and gmII = 2 x 150 uA / 0.26 V = 1.15 mS.
#. **Current-source units.** M8, M5 and M7 share a unit of 10/2 um, so |VOV| = sqrt(20 uA / (35 uA/V2 x 5)) = 0.34 V and the tail keeps about 0.4 V of headroom at the 1.4 V top of the slew step.
#. **Nulling resistor.** CI is about 0.2 pF (gate of M6 and the drains on stage1) and CII about 5 pF. The second pole is p2 = gmII Cc / (Cc CI + Cc CII + CI CII) = 2.0e8 rad/s (32 MHz). The pole-zero cancelling value is (CI + CII + Cc) / (gmII Cc) = 3.1 kOhm. We take res_xhigh_po of 1.41 x 2.5 um, about 3.7 kOhm at 2 kOhm/sq with the heads, a little above the cancelling value so that the zero stays at or below p2 when gmII falls at 125 C.

Expected figures at tt
----------------------

====================  ===========================================  ============
Figure                Estimate                                     Value
====================  ===========================================  ============
DC gain               gmI/(gds2 + gds4) x gmII/(gds6 + gds7)       120 x 44, 74 dB
Unity-gain frequency  gmI/(2 pi Cc)                                16 MHz
Phase margin          90 deg, less the 1/(Rc CI) pole (4 deg) and  about 80 deg
                      the mirror's pole-zero pair (6 deg)
Slew rate             min(I5/(Cc + CI), I7/(Cc + CL))              18 V/us
Supply current        20 x 10 uA                                   200 uA
Offset, three sigma   as above                                     4.5 mV
====================  ===========================================  ============

The gain estimate has the least margin, because the Early voltage we assumed is a guess. The schematic runs of the first cut (``signoff sim signoff/miller_opamp.toml BENCH --schematic``) read 83.3 dB, 17.5 MHz, 77 deg, 16.4 and 17.3 V/us, 203 uA and a sigma of 1.34 mV at tt, and they meet every binding row at all five locked corners, with the least gain (74.3 dB) at ss_hot_low and the least phase margin (69.4 deg) at fs_hot_high.
