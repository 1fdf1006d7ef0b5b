# Limits of a test design whose offset limit leaves room only for input-pair units near the widest of the search space; the locked corners.
kind = "analog"
kit = "sky130"

# corners
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 3.0
temp = -40

[[corner]]
name = "fs_hot_high"
process = "fs"
vdd = 3.6
temp = 125

# binding rows

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 70
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "unity_gain_frequency"
figure = "loop.ugf_mhz"
min = 2
unit = "MHz"
about = "unity-feedback crossing"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "20 pF load"

[[spec]]
name = "slew_rise"
figure = "slew.rise_v_per_us"
min = 1.5
unit = "V/us"
about = "rising output"

[[spec]]
name = "slew_fall"
figure = "slew.fall_v_per_us"
min = 1.5
unit = "V/us"
about = "falling output"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 120
unit = "uA"
about = "all current into vdd"

[[spec]]
name = "offset"
figure = "op.vos_mv"
min = -2.75
max = 2.75
unit = "mV"
samples = 30
statistic = "3sigma"
about = "mean plus and minus three sigma"
