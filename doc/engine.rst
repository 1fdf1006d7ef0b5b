Equation engine
===============

The engine evaluates the two-stage amplifier with closed-form expressions, from the operating points of M1 to M7 and the node capacitances. It is pure Python and never runs ngspice, so the hand sizing and the prediction check can call it thousands of times. Every function takes and returns SI units (A, V, S, F, Ohm, rad/s and rad), and device voltages are magnitudes, so a PMOS reads like an NMOS. A NaN, a negative capacitance or current, or a zero that a division needs raises ``EngineError`` with the name of the quantity, such as ``Cc is zero where a division needs a value``.

The code is in src/hazsize/engine.py. The gm/ID tables that serve it are read and looked up in src/hazsize/gmid.py and swept in src/hazsize/tables.py (doc/tables.rst).

Device models
-------------

The square-law model takes mu Cox, the threshold magnitude and either the Early voltage or lambda. It gives ID = (mu Cox / 2)(W/L) VOV², gm = 2 ID/VOV and ro = VA/ID, as in the worked example of Analog IC Design 2022-23, Lecture 11. It has no capacitances.

A gm/ID model finds a device's point by gm/id (for sizing) or by id/W (for evaluating a record), at one of its table lengths and a given VDS. Its operating point of a device of width W at current ID scales the table's per-width columns by W and its per-current columns by ID. The tables are CSV files with these columns, all in SI units:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - l, vds, vgs
     - length (m), drain and gate voltage magnitudes (V), with the source and body at zero
   * - id_w, gm_id, gds_id
     - drain current per width (A/m), gm/id and gds/id (1/V)
   * - gsub_id
     - slope of the impact-ionization current with VDS, over id (1/V), which adds to gds
   * - cgg_w, cgd_w, cdd_w
     - capacitances per width (F/m)
   * - vth, vdsat
     - threshold and saturation voltage magnitudes (V)

Lines that start with ``#`` are comments, and ``# key = value`` among them is kept as the table's information (device, corner, temperature). Each curve keeps the rows from the top of the sweep down to the nearest peak of gm/id. Below that peak gm/id can fall and rise again (leakage, and a dip in weak inversion in the kit's 5 V nfet), so a value would have several points. Between two rows the fraction is taken in the logarithm of gm/id or id/W, and id/W and gm/id follow it in their logarithms, since both are power laws of each other in strong inversion. The other columns follow it linearly. Between two VDS values every column is interpolated linearly except gds/id, which takes a log-log step because gds falls roughly as a power of VDS in saturation, and gsub/id, which takes an exponential step (doc/tables.rst). A length that is not a table length, a VDS or a gm/id outside the table, and a garbled line are errors.

The lookups were tested on a synthetic square-law table, tests/cases/synthetic_nfet.csv, written by tests/cases/synthetic_table.py. On it a lookup between rows gives id/W exactly, a lookup between VDS values gives id/W exactly and gds/id 1.7% low, and a density lookup between VDS values gives gm 0.04% low (tests/test_gmid.py).

Two-stage formulas
------------------

The poles and the zero are magnitudes in rad/s, except that the zero is signed: positive in the right half-plane, negative in the left. A pole or a zero that is absent (no Rc, or Rc = 1/gmII) is infinite and adds no phase. Here gI = gds2 + gds4 and gII = gds6 + gds7, CI is the capacitance at the first stage's output, CII the one at out, and Cm the one at the mirror's gate node.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
     - Source
   * - gain
     - A1 A2 = gm1/(gds2 + gds4) x gm6/(gds6 + gds7)
     - Operational Amplifiers II, Part 7.C; Lecture 11, Two-stage op-amp
   * - first pole
     - p1 = gI gII / (gmII Cc)
     - Part 7.A and 7.C
   * - second pole
     - p2 = gmII Cc / (Cc CI + Cc CII + CI CII)
     - Part 7.C
   * - zero
     - z = 1 / (Cc (1/gmII - Rc))
     - Part 7.A and 7.C
   * - unity-gain frequency
     - omega_u = gmI / Cc
     - Part 7.C
   * - nulling resistor
     - Rc = 1/gmII, or (CI + CII + Cc)/(gmII Cc) to put the zero on p2
     - Part 7.A
   * - slew rate, rising output
     - min(I5/(Cc + CI), I6/(Cc + CII))
     - Part 7.C
   * - slew rate, falling output
     - I5/(Cc + CI), since M6 sinks what the load needs and only M7's current is fixed
     - Part 7.C
   * - loop crossing
     - omega_c where (omega_u/omega) x abs(1 - j omega/z) abs(1 + j omega/(2 pm)) / (abs(1 + j omega/p2) abs(1 + j omega/p3) abs(1 + j omega/pm)) = 1, with p3 = (CI + Cc)/(Rc CI Cc) and pm = gm3/Cm
     - Part 7.C, above p1
   * - phase margin
     - 90 deg - atan(omega_c/p2) - atan(omega_c/z) - atan(omega_c/p3) - atan(omega_c Cm/gm3) + atan(omega_c Cm/(2 gm3))
     - Part 7.C, with Rc's pole and the mirror's pole-zero pair (design review R8 and U10)
   * - CMRR
     - 2 gm1 gm3 / (gds5 (gds2 + gds4))
     - Lecture 11, Two-stage op-amp (which numbers the tail 7)
   * - input common mode
     - VSS + VGS3 - Vt1 to VDD - VOV5 - VGS1
     - Lecture 11, Example of Two-stage op-amp
   * - output
     - VSS + VOV6 to VDD - VOV7
     - Lecture 11, Example of Two-stage op-amp

The unity-gain frequency that the loop bench measures is the crossing omega_c, not omega_u. A zero near omega_u moves it by a fifth or more, in either half-plane, so the engine finds omega_c by bisection on the magnitude above and takes the phase margin there. The crossing is checked against a second solution on the complex gain in tests/test_engine.py.

Part 7.C puts Rc's pole at 1/(Rc CI), which holds where Cc is far above CI. Above p2 the output is held near ground by CII and gmII, so node I sees CI to ground beside Rc in series with Cc, and the pole lies at (CI + Cc)/(Rc CI Cc). On buffer_1p's record of its default study, where Cc is 2.5 times CI and the mirror's pole (33 MHz) lies below the crossing, the first form read a phase margin of 75.6 deg at tt against ngspice's 86.9 deg, past the prediction check's 8 deg, and the second reads 82.4 deg (tests/test_predict.py, on that record kept in tests/cases). The hand sizings of the project's seven specs choose the same sizes with either form (``hazsize size --hand`` on each, before and after the change), so the optimizer's first trials are the same.

With the cancelling resistor the zero lands at -gmII/(CI + CII), which is the approximate p2 of Part 7.C and not the exact one, so a little of p2's phase is left (7.7% apart at the test's hand point).

Offset
------

The input offset sigma adds the threshold mismatch of the pair and of the mirror, the mirror's share weighted by gm3/gm1:

sigma(vos)² = sigma(dVt12)² + (gm3/gm1)² sigma(dVt34)², with sigma(dVt) = A sqrt(1/(W_a L_a) + 1/(W_b L_b)).

A is the kit's per-device coefficient, read at run time from libs.tech/combined/continuous/models_global.spice of sky130A under $PDK_ROOT (the ``sw_mm_vth0_*`` parameters). The kit divides it by sqrt(l w) with both in um, so its 8.2e-3 for nfet_g5v0d10v5 and 1.2e-2 for pfet_g5v0d10v5 become 8.2e-9 and 12e-9 V m. Each side of the pair and of the mirror has its own area, so one input device at half width raises the pair's share from 0.85 mV to 1.04 mV at the committed sizes.

The systematic offset is zero when (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, so that VGS6 equals VGS4 (design review R1). ``balance()`` gives the relative error of that condition. The first cut held it exactly (75/10 = 2 x 75/20). The optimized record does not, because the optimizer bounds the measured offset at tt plus four of the engine's sigmas instead (doc/optimizer.rst).

The lecture's worked example
----------------------------

The first test reproduces the example of Lecture 11 from its stated parameters (IREF 90 uA, mu_n Cox 160 uA/V², mu_p Cox 40 uA/V², VA 10 V, Vtn 0.7 V, Vtp -0.8 V). Note that its table lists Q7 and Q8 as 4/0.8 um, while its own solution holds only at 40/0.8 um. At 4/0.8 um, 90 uA needs 0.95 V of overdrive instead of 0.3 V, and Q5 would carry 900 uA. The test therefore takes Q7 and Q8 at 40/0.8 um, and a second test keeps the contradiction on record.

With that, ``make test`` (tests/test_engine.py) gives every device's ID, the magnitudes of its VOV and VGS, its gm and its ro as the lecture does, to its three digits. A1 and A2 are -33.3 V/V each, and the gain is 1111 V/V (60.9 dB) against the lecture's 1109 V/V and 61 dB. The lecture rounds each stage to 33.3 before multiplying, so the test holds the gain to 0.5% and 0.1 dB (design review R11). The input common-mode range is -2.3 V to 1.1 V and the output range is -2.2 V to 2.2 V, as in the lecture.

Hand checks
-----------

Each formula is checked in tests/test_engine.py at one hand point near the committed amplifier at tt. There gmII is six times gmI, the two stages' currents and capacitances differ several times over, and the tail's gds differs from the first stage's load, so a factor of 2 or an exchanged stage moves each figure far outside its tolerance. At that point omega_u is 1e8 rad/s, the crossing 9.87e7 rad/s, and the phase margin 83.43 deg at the crossing (83.35 deg at omega_u). The planted fault tests/faults/omega_u_uses_gm2.patch computes omega_u from gmII. The test ``test_omega_u_from_gm_ii_fails_the_hand_point`` applies it to a copy of the sources, where the hand-point test fails with omega_u at 6e8 rad/s, and checks that the unpatched copy passes. Sign-off's [[fault]] entry omega_u_uses_gm2 runs ``make prediction`` on the patched copy, which fails there (doc/hand_sizing.rst).
