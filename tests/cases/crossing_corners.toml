# The [[corner]] tables that a configuration adds to the default spec's limits, for the crossings and common-mode
# studies' tests: the project's corner and one crossing kept as a corner, which tests/cases/signoff_values.csv lacks.
[[corner]]
name = "ss_hot_low_rc_low"
process = "ss"
vdd = 3.0
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "fs_cold_high_rc_high"
process = "fs"
vdd = 3.6
temp = -40
res = "high"
cap = "high"
