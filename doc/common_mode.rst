Input common-mode range
=======================

The benches hold the input common mode at 1.2 V, the bench condition of the specification. A chip that biases the amplifier elsewhere needs to know how far that can move, so we sweep it. ``make common-mode DESIGN=NAME`` builds the layout, has ``signoff extract`` write the extracted netlist, and runs ``hazsize common-mode``. At every sign-off corner it moves the common mode of the op and loop benches in 0.1 V steps from 0 V to the corner's supply and judges the binding rows of those benches at each step: the DC gain, the unity-gain frequency, the phase margin, the supply current and the offset. At tt the offset is judged as sign-off judges it, on the mean plus and minus three sigma of 30 fixed-seed mismatch samples at each step, and elsewhere on the nominal offset. A corner's range is the run of steps around 1.2 V where every row holds.

The slew rows are a large-signal figure over the bench's 1 V step, so the sweep does not move them step by step. Instead it places the step at both ends of the range found, rising from the low end and falling from the high end, and moves an end inward by 0.1 V while a placement misses a slew row, at most ten times. The range reported is the one that holds every binding row with both placements. The study runs outside CI and took 6.5 to 10 minutes a design on four workers, for about 1,500 runs.

The engine's range
------------------

The engine gives the range of the unity-gain buffer from its bias point at 1.2 V with the gm/ID tables of tt. The input range of Lecture 11 (Example of Two-stage op-amp, Input Common-Mode Ranges) runs from VSS + VGS3 - Vt1 (magnitudes), where M1 leaves saturation, to VDD - VOV5 - VGS1, where the tail does. In unity feedback the output follows the input, so the buffer's range is its overlap with the output range, VSS + VOV6 to VDD - VOV7. The report sets it beside the measured range at tt with a bound of 0.1 V, one step of the sweep.

The engine's ends are the saturation edges, while the measured ends are where a row stops holding. At the low end of every size the output stage leaves saturation near 0.1 V, but the DC gain falls below its 70 dB limit 0.3 to 0.5 V higher, so the low end is a listed miss on every size. The high end misses by 0.135 V on the default design and 0.139 V on the 2 pF size, where the unity-gain frequency falls below its limit 0.2 V past the tail's saturation edge, and is met on the 10 pF size (hazsize:prediction:common_mode). The bound still catches a VOV5 of twice or of the wrong sign on the default design, but not one of half its value, which moves the high end by only 0.04 V from the measurement, nor VGS1 and VGS3 exchanged, which differ by 0.06 V (listed misses in tests/test_common_mode.py).

Results
-------

The reports below come from ``make common-mode DESIGN=NAME WORKERS=4`` on a clean clone of commit cd39300, after the crossings study of doc/crossings.rst in the same clone. Each range holds every binding row with the slew step at both of its ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - miller_opamp
     - miller_opamp_2p
     - miller_opamp_10p
   * - tt
     - 0.4 to 2.1 V
     - 0.6 to 2.1 V
     - 0.5 to 2.1 V
   * - ss_hot_low
     - 0.6 to 1.8 V
     - 0.7 to 1.8 V
     - 0.7 to 1.8 V
   * - ff_cold_high
     - 0.3 to 2.4 V
     - 0.5 to 2.4 V
     - 0.5 to 2.4 V
   * - sf_cold_low
     - 0.3 to 1.6 V
     - 0.4 to 1.6 V
     - 0.4 to 1.7 V
   * - fs_hot_high
     - 0.6 to 2.5 V
     - 0.8 to 2.5 V
     - 0.9 to 2.6 V
   * - ss_hot_low_rc_low
     - 0.6 to 1.8 V
     - 0.7 to 1.8 V
     - 0.7 to 1.8 V
   * - fs_cold_high_rc_high
     - 0.3 to 2.4 V
     - 0.5 to 2.1 V
     - 0.5 to 2.4 V

The common mode of the benches, 1.2 V, lies inside every range, with at least 0.3 V to spare below (the 10 pF size at fs_hot_high) and 0.4 V above (the default design and the 2 pF size at sf_cold_low). Every size is narrowest at ss_hot_low and ss_hot_low_rc_low, 1.1 to 1.2 V wide. The high end is lowest at sf_cold_low (1.6 to 1.7 V), and the low end highest at fs_hot_high (0.6 to 0.9 V). The low ends are set by the DC gain everywhere, as the output stage leaves saturation, and the high ends by the unity-gain frequency, as the tail does. The only end that the slew step moved is the 2 pF size's high end at fs_cold_high_rc_high, from 2.4 to 2.1 V, where the falling step from 2.2 V and above gives the slew bench no figure, the bench's own case of doc/crossings.rst. The slew placements at the other ends all met their rows at the first try.

At 1.2 V each study's figures at every corner agreed with its sign-off run's within 0.5%, except the 10 pF size's offset statistic at tt, whose mean minus and plus three sigma read -3.720 and 4.155 mV against sign-off's -3.661 and 4.055 mV. Run over the same 30 seeds on the netlist of that sign-off run (a one-off run at commit cd39300), our op bench gives sign-off's figures exactly, and on the clone's extraction of the same layout two samples (26 and 27) move by 0.29 and 0.32 mV. The two extractions name some pieces of the nets differently, and the mismatch drawn for a sample follows the netlist, so the offset statistic of one layout can move by about 2% between extractions. The study reports the difference as a listed miss, and sign-off's figure is the one judged.

miller_opamp
~~~~~~~~~~~~

.. include:: common_mode/miller_opamp.rst

miller_opamp_2p
~~~~~~~~~~~~~~~

.. include:: common_mode/miller_opamp_2p.rst

miller_opamp_10p
~~~~~~~~~~~~~~~~

.. include:: common_mode/miller_opamp_10p.rst
