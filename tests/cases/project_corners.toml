# A --config of the project's own corner alone, for the optimizer's tests of the command's options
[[corner]]
name = "ss_hot_low_rc_low"
process = "ss"
vdd = 3.0
temp = 125
res = "low"
cap = "low"
