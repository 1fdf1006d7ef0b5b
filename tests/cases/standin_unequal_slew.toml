# closed-form figures of standin_unequal_slew.sp, from closed_form in tests/test_benches.py at the bench conditions of specs/miller_opamp.toml

[parameters]
gain1 = 50
r1 = 1e3
c1 = 3e-12
gm2 = 1e-5
rout = 1e7
rin = 5e7
irise = 40e-6
ifall = 15e-6
voffset = 1e-3
vbase = 0.9
isupply = 150e-6

[expected]
"op.idd_ua" = 160
"op.vos_mv" = 0.9278
"loop.dc_gain_db" = 72.4
"loop.ugf_mhz" = 15.29
"loop.pm_deg" = 73.93
"slew.rise_v_per_us" = 8
"slew.fall_v_per_us" = 3
