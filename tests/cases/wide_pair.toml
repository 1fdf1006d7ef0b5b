# Spec of an amplifier on a 20 pF load with a 5 uA reference whose offset limit asks for the largest input pair
design = "wide_pair"
topology = "two_stage_miller"
limits = "wide_pair.limits.toml"

[supply]
vdd_min = "3.0 V"
vdd_nom = "3.3 V"
vdd_max = "3.6 V"

[temperature]
min_c = -40
max_c = 125

[bench]
load = "20 pF"
reference_current = "5 uA"
common_mode = "1.2 V"
step_low = "0.4 V"
step_high = "1.4 V"
edge = "1 ns"
slope_from = 0.2
slope_to = 0.8
