Crossings study
===============

The locked corners pair each process corner with one end of the supply and temperature ranges, so every pairing of 3.0 or 3.6 V with -40 or 125 C is met by some corner, but not with every process or with both levels of the resistor and the MiM capacitor. Before the corners count as closed we run the op, loop and slew benches on the RC-extracted netlist at every crossing of process (tt, ss, ff, sf and fs), supply (3.0 and 3.6 V), temperature (-40 and 125 C) and passives (res and cap both low, or both high), 40 in all, and judge every binding row there.

``make crossings DESIGN=NAME`` builds the layout, has ``signoff extract`` write the extracted netlist into build/extracted, and runs ``hazsize crossings``, which writes a report and a CSV of every figure at every crossing into doc/crossings/. It runs outside CI, and took 2.5 to 4 minutes a design on four workers. The offset row is judged on each crossing's nominal offset, since sign-off takes the 30 mismatch samples at tt only. A run that fails, such as a bench that prints an error instead of a figure, is a miss of that bench's rows at that crossing, with the error as its reason. Three of the crossings are sign-off corners (ss_hot_low, ff_cold_high and ss_hot_low_rc_low, and since the change below also fs_cold_high_rc_high), and the report sets each of their figures beside the sign-off run's. A figure more than 0.5% apart fails the study, so the report also checks that our runs and sign-off's build the same decks.

The study is repeated after any change to a record or a layout, and each report names the commit it ran on and the hash of the record.

The first run
-------------

On the records of commit 6d60473 (``make crossings`` on that commit's working tree), every size missed the phase margin at all ten crossings of -40 C with res and cap high, and met every other row at every crossing. No locked corner pairs a low temperature with the high passives.

.. list-table::
   :header-rows: 1

   * - Design
     - Phase margin at the ten cold crossings with res and cap high
     - Worst crossing
     - The same process and supply with res and cap low
   * - miller_opamp
     - 42.41 to 49.74 deg
     - fs, 3.6 V, -40 C
     - 72.94 deg
   * - miller_opamp_2p
     - 50.60 to 58.91 deg
     - fs, 3.6 V, -40 C
     - 88.01 deg
   * - miller_opamp_10p
     - 51.38 to 54.80 deg
     - fs, 3.6 V, -40 C
     - 67.38 deg

The cause is the nulling resistor. With Rc above 1/gm6 the zero 1/(Cc (Rc - 1/gm6)) lies in the left half-plane (Operational Amplifiers II, Part 7.A), and above it the loop gain no longer falls but levels off at about gm1 (Rc - 1/gm6). For the default design at fs, 3.6 V and -40 C with res and cap high, gm1 is 357 uS, Rc 6.08 kOhm and 1/gm6 0.76 kOhm (an operating point and ``passives.of_record`` on the schematic of the record of commit 6d60473, in one-off runs), which puts that level at 1.9, or 5.6 dB above 0 dB. The loop gain stayed 5 to 8 dB above 0 dB from 6 to 25 MHz and crossed only at 43 MHz, among the higher poles. Cold raises gm1 and the high resistor corner raises Rc, so the two together cost 30 deg, while each alone costs little: the same crossing with res and cap low read 72.94 deg.

We mended it at its cause, in the sizing. Each of the three specs keeps the worst crossing, fs at 3.6 V and -40 C with res and cap high, as a ``[[crossing]]`` table, which its configuration adds as the corner fs_cold_high_rc_high with the load and reference current of its limits. The optimizer then holds every row there with its margins, and the three records were sized again (doc/optimizer.rst). They have a shorter Rc and draw 5.8 uA (default), 25.1 uA (2 pF) and 11.7 uA (10 pF) more at their worst corner. Sign-off now judges every row at the new corner too (doc/signoff.rst).

The study on the present records
--------------------------------

The reports below come from ``make crossings DESIGN=NAME WORKERS=4`` on a clean clone of commit cd39300, which holds the records sized with the new corner.

The default design and the 10 pF size meet every binding row at all 40 crossings. The 2 pF size meets every row at every crossing where the benches read a figure, but at sf, 3.6 V and -40 C with res and cap high the slew bench gives no falling figure. Its output drops through Cc to 0.51 V within 3 ns of the input edge, past the far level of 0.6 V, rebounds to 0.77 V, and then falls through the band in about 7 ns. At the bench's 5 ns step both crossings of that last ramp fall between two time points, of which the later one lies past the far level's crossing, so the measure finds no crossing of the near level in its window. The same deck with a 0.5 ns step reads 22.6 V/us, against the row's 10 V/us. The case is the slew bench's own, and it stays listed with the print step (hazsize:slew:print_step, design review U14). Widening the window gave 24.7 V/us at 5 ns, 9% above the fine step, so the bench was left as it is.

At the four crossings that are sign-off corners every figure agreed with sign-off's within 0.5%. The clone held no sign-off run of its own, so the sign-off figures there are those of the runs of doc/signoff.rst, whose values.csv files were copied into the clone's build folder before the study.

.. list-table::
   :header-rows: 1

   * - Row
     - miller_opamp
     - miller_opamp_2p
     - miller_opamp_10p
   * - dc_gain
     - 75.22 dB at ss_3v6_125_rc_low
     - 73.79 dB at ff_3v0_125_rc_low
     - 73.73 dB at ff_3v6_125_rc_low
   * - unity_gain_frequency
     - 12.38 MHz at sf_3v0_125_rc_low
     - 25.25 MHz at sf_3v0_125_rc_low
     - 6.122 MHz at ss_3v0_125_rc_low
   * - phase_margin
     - 70.6 deg at tt_3v0_125_rc_low
     - 69.03 deg at fs_3v6_m40_rc_high
     - 71.62 deg at ss_3v0_125_rc_low
   * - slew_rise
     - 8.343 V/us at sf_3v0_125_rc_high
     - 22.31 V/us at sf_3v0_125_rc_high (1 crossing gave no figure)
     - 4.528 V/us at sf_3v0_125_rc_high
   * - slew_fall
     - 9.537 V/us at sf_3v0_125_rc_high
     - 21.03 V/us at ss_3v0_125_rc_high (1 crossing gave no figure)
     - 4.717 V/us at sf_3v0_125_rc_high
   * - supply_current
     - 137.6 uA at ss_3v6_125_rc_low
     - 223.9 uA at fs_3v6_125_rc_low
     - 95.68 uA at fs_3v6_125_rc_low

The table gives each row's worst figure over the crossings. Every figure at every crossing is in the CSV file beside each report, in doc/crossings.

miller_opamp
~~~~~~~~~~~~

.. include:: crossings/miller_opamp.rst

miller_opamp_2p
~~~~~~~~~~~~~~~

.. include:: crossings/miller_opamp_2p.rst

miller_opamp_10p
~~~~~~~~~~~~~~~~

.. include:: crossings/miller_opamp_10p.rst
