# closed-form figures of standin_nominal.sp, from closed_form in tests/test_benches.py at the bench conditions of specs/miller_opamp.toml

[parameters]
gain1 = 100
r1 = 1e3
c1 = 1.8e-12
gm2 = 1e-5
rout = 1e7
rin = 1e8
irise = 50e-6
ifall = 50e-6
voffset = 2e-3
vbase = 0.9
isupply = 120e-6

[expected]
"op.idd_ua" = 130
"op.vos_mv" = 1.967
"loop.dc_gain_db" = 79.17
"loop.ugf_mhz" = 30.13
"loop.pm_deg" = 71.19
"slew.rise_v_per_us" = 10
"slew.fall_v_per_us" = 10
