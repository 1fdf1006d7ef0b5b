# closed-form figures of standin_margin45.sp, from closed_form in tests/test_benches.py at the bench conditions of specs/miller_opamp.toml

[parameters]
gain1 = 200
r1 = 1e3
c1 = 7.07e-12
gm2 = 5e-6
rout = 2e7
rin = 2e7
irise = 30e-6
ifall = 30e-6
voffset = -3e-3
vbase = 1.5
isupply = 80e-6

[expected]
"op.idd_ua" = 90
"op.vos_mv" = -2.97
"loop.dc_gain_db" = 80
"loop.ugf_mhz" = 22.51
"loop.pm_deg" = 45.01
"slew.rise_v_per_us" = 6
"slew.fall_v_per_us" = 6
