# Limits with every row a stretch row, which the crossings and common-mode studies must refuse, since nothing binds.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 70
unit = "dB"
stretch = true

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 250
unit = "uA"
stretch = true

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 70
unit = "dB"
