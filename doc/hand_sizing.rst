Hand sizing
===========

``hazsize size SPEC --hand`` turns a spec into a first design without simulating the amplifier. It follows the two-stage procedure of Operational Amplifiers II, Part 7.C, with the nulling resistor of Part 7.A, and looks every transistor up in the gm/ID tables at tt and 27 C (doc/tables.rst). The phase margin and the unity-gain frequency are judged once more at the corner that costs the most phase margin, from the tables at ss and the spec's highest temperature. The passives are the exception: the kit's MiM and res_xhigh_po models are measured with ngspice at two sizes each, and the size is solved from those. The record it writes starts with the command and the spec it came from, and it stores the engine's figures of the result in a ``[predicted]`` table. ``make size`` sizes the default spec into build/miller_opamp/hand/sizing.toml, beside the committed record rather than over it.

Procedure
---------

The targets at tt lie above the spec's limits, to leave room for the slow corner and for the layout:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target at tt
     - Reason
   * - unity-gain frequency
     - 1.8 times the limit
     - the first cut lost 30% of it at ss_hot_low and a little more after extraction
   * - slew rate
     - 2 times the limit
     - cap high at ss adds 12% to Cc, and the rise slew loses about 13% to extraction
   * - DC gain
     - the limit plus 12 dB
     - ss_hot_low reads about 9 dB below tt
   * - offset sigma
     - a quarter of the offset limit
     - design review R1 holds abs(vos) plus four sigma to the limit

The steps are then:

#. Cc = 0.5 CL, drawn as four square MiM units (more if a side would pass 30 um).
#. omega_u = 2 pi times the target unity-gain frequency, and gmI = omega_u Cc.
#. I5 = k5 Iref is the larger of the slew current 2 SR (Cc + 0.15 Cc) and 2 gmI / 14, which keeps the pair's gm/ID at 14 /V or less, out of weak inversion where the tables end.
#. The pair's gm/ID is gmI / (I5/2). For each length in turn (1, 1.5, 2, 3 and 4 um), the pair is sized from the table's id/W at that gm/ID, and the mirror from gm/ID = 8 /V at the next table length up. If the Pelgrom sigma, sqrt(sigma12^2 + (gm3/gm1 x sigma34)^2), is above target, both gate areas grow by the square of the ratio.
#. gmII puts p2 = gmII Cc / (Cc CI + Cc CII + CI CII) at 2 omega_u. M6 has L = 1 um to keep CI small, and the balance condition (W/L)6 = 2 (k7/k5)(W/L)4 fixes its current density, so its gm/ID comes from the table and k7 = gmII / (gm/ID Iref), rounded up. CI and CII follow from the table's capacitances, and the step is repeated until they settle.
#. Rc is 1/gmII raised by (CI + CII + Cc)/Cc, the value of Part 7.A that puts the zero on p2, and raised again by the ratio of the drawn resistor at tt to the same resistor at its low corner, so that the zero still lands on p2 when Rc is low. An earlier version of the procedure stopped at Rc = 1/gmII, with the zero at infinity. On the default spec's hand sizing at commit a45e413 the engine predicts 57.9 deg at tt with Rc = 1/gmII (765 Ohm) against 77.1 deg with the drawn 2.38 kOhm, so the first value falls under the 60 deg limit (``amplifier.predict`` with the resistor replaced, in a one-off script on the record of ``hazsize size specs/miller_opamp.toml --hand``).
#. The engine evaluates the sized record at its bias point. The first length whose gain and offset sigma meet their targets is kept, and the supply current is (1 + k5 + k7) Iref.

The steps above are the procedure's first choice. Its fixed rules (Cc = 0.5 CL, M6 at the mirror's density, p2 = 2 omega_u and the first length that meets gain and offset) suit the default spec, but a heavy load at low power or a light load at high speed can miss a row with them. So the sizing prints the first choice's steps, the engine's figures at tt against every row and its phase margin and unity-gain frequency at the worst corner, and where a row misses, it tries the other free choices before it gives up.

A row counts as met at tt when the prediction clears the limit by a margin that leaves room for the corners and the layout. The margins come from the committed record's spread between tt and its worst corner and from the engine's own bounds:

.. list-table::
   :header-rows: 1

   * - Row
     - Met at tt when the prediction is
   * - dc_gain
     - at least the limit plus 6 dB
   * - unity_gain_frequency
     - at least 1.6 times the limit
   * - phase_margin
     - at least the limit plus 15 deg
   * - slew_rise, slew_fall
     - at least 1.3 times the limit
   * - supply_current
     - at most 0.95 times the limit
   * - offset
     - four engine sigmas at most the limit

The other choices are every combination of these, 2880 in all. The engine evaluates each at tt and at the worst corner (below), which takes 18 to 24 s on the test designs that need the other choices, including the ngspice runs of the passives (``hazsize size tests/cases/NAME.toml --hand`` with two cores for ngspice, at commit 23d4b60):

.. list-table::
   :header-rows: 1

   * - Choice
     - Values
   * - Cc against CL
     - 0.5, 0.4, 0.3, 0.2, 0.6, 0.8, 1.0, 1.2
   * - M6's gm/ID
     - at the mirror's density (the first choice), or 8, 12, 15, 18 /V with the mirror's W/L set by the balance condition (W/L)4 = (k5 / 2 k7)(W/L)6
   * - length of the pair
     - the first that meets gain and offset, or 1, 1.5, 2, 3, 4 um
   * - length of M6
     - 1, 0.5, 2 um
   * - p2 against omega_u
     - 2, 1.5, 2.5, 3

A smaller Cc lowers gmI and I5 for one unity-gain frequency, and M6 further into weak inversion lowers I6 for one gmII, which is what a heavy load at low power needs. A larger Cc or p2 further above omega_u buys phase margin, which a light load at high speed needs. Where M6's gm/ID is chosen, the mirror follows it through the balance, so the mirror's share of the offset changes with it, and only the pair grows if the offset asks. Of the choices that meet every row, the one with the least supply current is kept. Where none does, the one whose largest shortfall against its target is least is kept (ties go to the least sum of shortfalls). ``hazsize size SPEC --hand`` then writes that record with a ``Predicted miss`` line in its header for each row, prints what is known and what to run next, and exits with status 1. A miss shows only that the hand sizing's own choices fall short of its targets, and the optimizer may still find a sizing that meets the spec, or may need more trials to find one. The optimizer takes the record as its first trial either way.

Widths are split into units of at most 15 um on the 5 nm grid, with an even count in the pair and the mirror. Each unit then lies in the 7 to 15 um width bin of the table, except where a small device needs fewer units.

The worst corner
~~~~~~~~~~~~~~~~

Margins at tt alone do not hold every spec, because the phase margin is least at ss_hot_low_rc_low, which is ss at the spec's highest temperature and lowest supply with Cc and Rc at their low corner. There gmII is least, the low Cc raises the unity-gain frequency, and the low Rc moves the zero above p2. So the sizing also evaluates every choice at that corner, with the gm/ID tables at ss and that temperature, the bench at the lowest supply and Cc and Rc measured with the kit's low corner. Two rows are judged there, with the optimizer's default margins at every corner (a spec's own ``[optimizer]`` margin leaves the hand sizing as it is):

.. list-table::
   :header-rows: 1

   * - Row
     - Met at ss_hot_low_rc_low when the prediction is
   * - unity_gain_frequency
     - at least 1.1 times the limit
   * - phase_margin
     - at least the limit plus 5 deg

Both figures are printed for tt and for the worst corner, and both go into the record's header. A miss at the worst corner counts like a miss at tt, so the command exits with status 1 even where every row is met at tt. The spec must give a highest temperature at which the tables are swept (-40, 27 or 125 C), and the sizing stops with an error otherwise.

The test design buffer_1p (tests/cases/buffer_1p.toml, 1 pF load) is the case that needs this. No choice of the hand sizing meets its phase margin target at the worst corner, and the closest (Cc = 1 CL, M6 at gm/ID 8 /V and L = 0.5 um, pair L = 1.5 um, p2 = 3 omega_u) predicts 80.31 deg at tt and 64.69 deg at ss_hot_low_rc_low against the 65 deg target. ngspice reads 62.26 deg and 43.65 MHz at that corner on the same record, against the engine's 64.69 deg and 46.85 MHz (``hazsize size tests/cases/buffer_1p.toml --hand`` and ``predict.ngspice_side`` at ss_hot_low_rc_low, as run by test_worst_corner_phase_margin_against_ngspice in tests/test_sizing.py). The record still meets the limit of 60 deg, but not the margin, so signoff/pending lists the miss and the optimizer starts from this record. The default spec's first choice holds 66.07 deg there (``hazsize size specs/miller_opamp.toml --hand`` at commit e39bc77).

The default spec
----------------

``make size`` at commit 1abf6c5 printed these steps for specs/miller_opamp.toml:

#. Cc = 0.5 x 5 pF = 2.5 pF, as four MiM units of 17.53 um, which the kit's model gives as 2.501 pF.
#. omega_u = 2 pi x 1.8 x 10 MHz = 1.131e8 rad/s, and gmI = omega_u Cc = 282.8 uS.
#. I5 is at least 2 x 5 V/us x 1.15 Cc = 28.8 uA for the slew rate and 2 gmI / 14 = 40.4 uA for the pair, so k5 = 5 (50 uA), and the pair runs at gm/ID = 11.31 /V.
#. At L = 1 um and 1.5 um the offset sigma came out at 1.60 mV and 1.55 mV against the 1.50 mV target. At L = 2 um the pair has id/W = 0.2197 A/m, so W = 25 uA / (id/W) = 113.8 um, and the mirror at gm/ID = 8 /V and L = 3 um is 27.36 um wide. The sigma is sqrt(1.12^2 + (gm3/gm1 x 1.28)^2) = 1.44 mV, and the gain 85.4 dB against the 82 dB target.
#. With CI = 0.241 pF and CII = 5.04 pF, gmII = 1.304 mS. M6 at the mirror's current density has gm/ID = 8.71 /V, so k7 = 15 (150 uA) and (W/L)6 = 2 x (15/5) x 27.36/3 = 54.72, W6 = 54.72 um at L = 1 um.
#. Rc = (1/gmII)(CI + CII + Cc)/Cc = 2381 Ohm, a res_xhigh_po of 1.41 x 1.58 um.
#. The supply current is (1 + 5 + 15) x 10 uA = 210 uA against the 250 uA limit.

The record has the pair as 8 units of 14.225/2 um a side, the mirror as 2 units of 13.68/3 um a side, the bias unit 10/2 um with k5 = 5 and k7 = 15, M6 as 4 units of 13.68/1 um, Cc as 4 MiM units of 17.53 um and Rc as 1.41 x 1.58 um. It is close to the first cut, which had a larger pair (16 units), k5 = 4 and a longer Rc.

Prediction check
----------------

``make prediction`` (``hazsize predict``) evaluates a record with the engine and runs the op, loop and slew benches on its schematic at tt through our runner, with 30 mismatch samples of the op bench for the offset sigma. The engine's unity-gain frequency is the loop's first crossing of 0 dB, with p2, the zero, the pole at 1/(Rc CI) and the mirror's pole-zero pair, and its phase margin is taken there (doc/engine.rst). The rising slew is compared with min(I5/(Cc + CI), I6/(Cc + CII)) and the falling slew with I5/(Cc + CI), because M6 sinks whatever a falling output needs while M7's current is fixed. Until commit bc1b265 the engine gave both edges the first of these, and on the hand sizing of tests/cases/light_fast.toml the falling edge read 109% above that prediction, so the prediction was 52% low. The check fails when the unity-gain frequency or either slew rate is more than 25% off ngspice, the phase margin more than 8 deg, the DC gain more than 3 dB, the supply current more than 10%, or the offset sigma more than 35%. A factor of 2 in any of them, or gmI and gmII exchanged, falls far outside those bounds (tests/test_predict.py). The planted fault tests/faults/omega_u_uses_gm2.patch computes omega_u from gmII, and sign-off's fault check runs ``make prediction`` on it, where the unity-gain frequency reads +310% and the phase margin -41 deg (``make prediction`` on a patched copy of commit 1abf6c5). Every sign-off configuration now runs it as ``make prediction FIGURES=ugf``, which holds only the unity-gain frequency to its bound, because a clean run must pass, and the engine's phase margin at tt reads 8.37 deg above ngspice's on light_fast's record, past its 8 deg (a listed miss in tests/test_predict.py). It read 9.67 deg above on the default design's record of commit 8801ffb. The present record, sized with the corner fs_cold_high_rc_high, meets every bound at tt (the phase margin 1.84 deg below ngspice's 87.81 deg, ``make prediction`` on the working tree that became commit cd39300), at ss_hot_low and at ff_cold_high (tests/test_predict.py).

The three specs, each sized with ``--hand`` and checked at tt at commit ba302b7 (``hazsize size`` and ``hazsize predict --spec ... --record ...``). specs/miller_opamp.toml, 5 pF load:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Measured
     - Difference
     - Bound
   * - DC gain (dB)
     - 85.38
     - 86.78
     - -1.39 dB
     - 3 dB
   * - UGF (MHz)
     - 17.24
     - 16.94
     - +1.8%
     - 25%
   * - Phase margin (deg)
     - 77.11
     - 77.47
     - -0.36 deg
     - 8 deg
   * - Rise slew (V/us)
     - 18.26
     - 16.56
     - +10.2%
     - 25%
   * - Fall slew (V/us)
     - 18.26
     - 18.41
     - -0.8%
     - 25%
   * - Supply current (uA)
     - 210
     - 213.2
     - -1.5%
     - 10%
   * - Offset sigma (mV)
     - 1.443
     - 1.656
     - -12.9%
     - 35%

tests/cases/heavy_load.toml, 10 pF load, 5 uA reference, at most 170 uA (160 uA at commit 1abf6c5; the limit was raised later so that this spec's hand sizing meets every corner with the optimizer's margins, which the optimizer's repeatability test needs, and the sized record is the same):

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Measured
     - Difference
     - Bound
   * - DC gain (dB)
     - 84.84
     - 86.14
     - -1.30 dB
     - 3 dB
   * - UGF (MHz)
     - 7.095
     - 6.852
     - +3.5%
     - 25%
   * - Phase margin (deg)
     - 83.95
     - 84.57
     - -0.63 deg
     - 8 deg
   * - Rise slew (V/us)
     - 6.725
     - 5.942
     - +13.2%
     - 25%
   * - Fall slew (V/us)
     - 6.725
     - 7.145
     - -5.9%
     - 25%
   * - Supply current (uA)
     - 155
     - 158.8
     - -2.4%
     - 10%
   * - Offset sigma (mV)
     - 1.442
     - 1.581
     - -8.8%
     - 35%

tests/cases/light_fast.toml, 2 pF load, 25 MHz and 15 V/us:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Measured
     - Difference
     - Bound
   * - DC gain (dB)
     - 85.38
     - 86.81
     - -1.43 dB
     - 3 dB
   * - UGF (MHz)
     - 38.78
     - 38.55
     - +0.6%
     - 25%
   * - Phase margin (deg)
     - 63.18
     - 61.89
     - +1.30 deg
     - 8 deg
   * - Rise slew (V/us)
     - 39.23
     - 38.18
     - +2.7%
     - 25%
   * - Fall slew (V/us)
     - 39.23
     - 43.7
     - -10.2%
     - 25%
   * - Supply current (uA)
     - 250
     - 254.3
     - -1.7%
     - 10%
   * - Offset sigma (mV)
     - 1.444
     - 1.573
     - -8.2%
     - 35%

The record committed at commit ba302b7 (designs/miller_opamp/sizing.toml there, doc/optimizer.rst), checked at three corners at that commit (``hazsize predict --corner tt --corner ss_hot_low --corner ff_cold_high``), misses one bound. The engine gives one slew rate for both edges, the lesser of I5/(Cc + CI) and I6/(Cc + CII), and at ff_cold_high it predicts 8.27 V/us against a falling slew of 11.34 V/us, 27.1% low against the 25% bound. The falling edge of this record is set by the first stage, while the prediction takes the output stage's term. Since the engine gives each edge its own rate, the same check reads 12.39 V/us against 11.34 V/us for the falling edge at ff_cold_high (+9.2%) and 10.99 against 9.925 V/us at tt (+10.7%), and the rising edges are unchanged (``hazsize predict specs/miller_opamp.toml --corner ff_cold_high --corner tt`` at commit bc1b265), so the miss has left signoff/pending. ``make prediction`` checks tt only.

.. list-table::
   :header-rows: 1

   * - Difference
     - tt
     - ss_hot_low
     - ff_cold_high
     - Bound
   * - DC gain (dB)
     - -0.25
     - -0.12
     - -0.23
     - 3 dB
   * - UGF
     - -5.9%
     - -3.1%
     - -7.3%
     - 25%
   * - Phase margin (deg)
     - +0.29
     - -0.95
     - +0.63
     - 8 deg
   * - Rise slew
     - +13.8%
     - +7.1%
     - +15.0%
     - 25%
   * - Fall slew
     - -20.0%
     - -12.5%
     - -27.1%
     - 25%
   * - Supply current
     - -0.9%
     - -1.0%
     - -1.8%
     - 10%
   * - Offset sigma
     - +3.5%
     - -0.6%
     - +10.1%
     - 35%

The first cut, which was the committed record until the optimizer replaced it at commit 100c41d, checked at three corners at commit 1abf6c5 (``hazsize predict --corner tt --corner ss_hot_low --corner ff_cold_high``), misses no bound:

.. list-table::
   :header-rows: 1

   * - Difference
     - tt
     - ss_hot_low
     - ff_cold_high
   * - DC gain (dB)
     - +0.80
     - +1.50
     - +0.79
   * - UGF
     - -3.3%
     - +0.5%
     - -5.3%
   * - Phase margin (deg)
     - +0.22
     - -0.61
     - +0.48
   * - Rise slew
     - +0.4%
     - +6.3%
     - -3.2%
   * - Fall slew
     - -1.5%
     - +2.4%
     - -4.8%
   * - Supply current
     - -1.7%
     - -2.1%
     - -2.7%
   * - Offset sigma
     - -25.4%
     - -23.4%
     - -23.1%

The hand-sized default record misses none there either. The tables cover tt, ss and ff only, so the engine cannot predict at sf_cold_low and fs_hot_high, and signoff/pending lists that.

Every figure is bounded. The offset sigma from 30 samples scatters by about 13% (one sigma), so its bound of 35% is the widest, and a mutation that swapped two arguments of the Pelgrom call (0.677 mV predicted against 1.30 mV measured on the committed record, design review T4) now misses it at -47.9% (``hazsize predict`` on a copy of the tree of commit ba302b7 with the swap applied). At ss_hot_low the DC gain read 6 to 7 dB high before commit 1abf6c5. The devices' own gm and gds, as ngspice reports them, agreed with the engine there, but ngspice's open-loop gain was 77.3 dB against 84.3 dB. The difference is the kit's pfet at 125 C, whose impact-ionization current from drain to body grows fast with VDS and is left out of BSIM4's gds. At ss and 125 C it more than doubles the output conductance of M7. The tables now store its slope beside gds (doc/tables.rst), and the DC gain at ss_hot_low is within 1.5 dB on both records.

The first cut
-------------

The first cut's record was not generated. It came from the short calculation below, before any simulation of the amplifier and before the engine existed. It uses the square law with parameters we assume for the 5 V devices, and the formulas of Operational Amplifiers II, Part 7.C and Part 7.A. It was committed as designs/miller_opamp/sizing.toml until the optimizer replaced it at commit 100c41d (doc/optimizer.rst).

Assumed device parameters
~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing above met every binding row at the five locked corners on the schematic. At the crossing of the second review's case S1 (ss, 125 C, 3.0 V, res and cap low) it read 61.3 deg of phase margin against 77.6 deg at ss_hot_low, which left nothing for the layout's parasitics. There the low Cc raises the unity-gain frequency, the low Rc moves the zero above p2, and gmII is at its lowest. Both figures come from ``signoff sim signoff/miller_opamp.toml loop --schematic`` on the record of commit 382d8a2, with that crossing added as the corner ss_hot_low_rc_low, which stays in the sign-off configuration.

We raised gmII and the mirror pole rather than Cc. The mirror went to 30/3 um (two units of 15/3 um on each side), which keeps its gate area near 90 um2, and the balance condition then puts M6 at 75/1 um (ten fingers of 7.5 um). The same run on that record (commit b016e3d) read 70.1 deg at the crossing.

The first layout of that record gave an offset sigma of 1.73 mV over 300 mismatch samples after extraction, against 1.53 mV on the schematic (``signoff sim signoff/miller_opamp.toml op --corner tt --samples 300``, with and without ``--schematic``, on the layout of commit d8a04b5). Its 30 samples met the offset row, but an earlier layout of the same sizes, whose devices came out of extraction in another order, read 6.96 mV. Row R1 of the design review asks for abs(vos) plus four sigma within 6 mV, a sigma of 1.5 mV or less. We doubled the input pair to 200/2 um per side (16 units of 12.5/2 um), which takes its share of the sigma from 1.2 mV to 0.85 mV, and raised Cc to 2.5 pF (four units of 17.5 um) so that the larger gmI does not raise the unity-gain frequency at the cost of phase margin. The schematic sigma over 300 samples is now 1.20 mV (``signoff sim signoff/miller_opamp.toml op --schematic --corner tt --samples 300``).

The layout first drew the mirror as ABAB in one row, which puts the centroids of M3 and M4 one unit pitch apart. It is now drawn ABBA, and the pair as two rows, the second the first reversed, so that each side of both groups shares one centroid (commit 8bdb406). The record therefore takes only even unit counts in M1, M2 and the mirror.

Figures of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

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