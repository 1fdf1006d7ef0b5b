# closed-form figures of standin_slow.sp, from closed_form in tests/test_benches.py at the bench conditions of specs/miller_opamp.toml

[parameters]
gain1 = 100
r1 = 1e3
c1 = 1.8e-12
gm2 = 1e-5
rout = 1e9
rin = 1e10
irise = 1.5e-6
ifall = 1.5e-6
voffset = 2e-3
vbase = 0.9
isupply = 120e-6

[expected]
"op.idd_ua" = 130
"op.vos_mv" = 1.9997
"loop.dc_gain_db" = 119.2
"loop.ugf_mhz" = 30.13
"loop.pm_deg" = 71.18
"slew.rise_v_per_us" = 0.3
"slew.fall_v_per_us" = 0.3
