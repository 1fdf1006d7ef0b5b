# Test case: a copy of the record that `hazsize size specs/miller_opamp_10p.toml` wrote with the phase margin held
# 10 deg above the limit. The mirror's stage1 wire and the wire from Rc's stage1 end reach the channel's stage1 line
# 35 nm apart, which broke met2.2 before the floorplan joined them (tests/test_layout.py).
# Optimized over the corners tt, ss_hot_low, ff_cold_high, sf_cold_low, fs_hot_high, ss_hot_low_rc_low with optuna 4.9.0, numpy 2.2.6, Python 3.11.7.
cell = "miller_opamp_10p"

# input pair, listed apart so each side can be sized on its own
[M1]
unit_w_um = 11.62
l_um = 3.0
units = 14

[M2]
unit_w_um = 11.62
l_um = 3.0
units = 14

# M3 and M4, units on each side
[mirror]
unit_w_um = 10.135
l_um = 6.0
units = 2

# M8 is one unit, M5 is k5 units and M7 is k7 units
[bias]
unit_w_um = 12.265
l_um = 2.0
k5 = 3
k7 = 12

[M6]
unit_w_um = 9.79
l_um = 0.6
units = 3

# square MiM units in parallel
[Cc]
unit_side_um = 15.66
units = 5

[Rc]
w_um = 0.35
l_um = 2.08

# schematic figures at each corner, which make record-check re-simulates
[figures.tt]
dc_gain_db = 82.63183
ugf_mhz = 12.98792
pm_deg = 76.08855
rise_v_per_us = 4.8291
fall_v_per_us = 4.958789
idd_ua = 82.28929
vos_mv = -0.287366
[figures.ss_hot_low]
dc_gain_db = 78.82571
ugf_mhz = 9.184331
pm_deg = 81.46867
rise_v_per_us = 4.83966
fall_v_per_us = 4.354389
idd_ua = 82.84981
vos_mv = -0.295322
[figures.ff_cold_high]
dc_gain_db = 83.60909
ugf_mhz = 16.54029
pm_deg = 73.36554
rise_v_per_us = 4.935122
fall_v_per_us = 5.742819
idd_ua = 83.44255
vos_mv = -0.312601
[figures.sf_cold_low]
dc_gain_db = 84.04013
ugf_mhz = 17.98847
pm_deg = 70.05678
rise_v_per_us = 4.780231
fall_v_per_us = 4.891864
idd_ua = 80.47782
vos_mv = -0.391748
[figures.fs_hot_high]
dc_gain_db = 80.11039
ugf_mhz = 8.567179
pm_deg = 79.7837
rise_v_per_us = 4.858859
fall_v_per_us = 5.003556
idd_ua = 83.92999
vos_mv = -0.212628
[figures.ss_hot_low_rc_low]
dc_gain_db = 78.82571
ugf_mhz = 7.268453
pm_deg = 74.8402
rise_v_per_us = 4.979927
fall_v_per_us = 5.459564
idd_ua = 82.84981
vos_mv = -0.295322

# the offset over fixed-seed mismatch samples at tt
[offset]
samples = 30
mean_mv = -0.425444
sigma_mv = 0.885663
