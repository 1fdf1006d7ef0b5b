# The project's own corner of every sign-off configuration, for the optimizer and the record check of the test
# designs, which have no configuration: a low Cc and Rc at ss and 125 C cost the most phase margin.
[[corner]]
name = "ss_hot_low_rc_low"
process = "ss"
vdd = 3.0
temp = 125
res = "low"
cap = "low"
