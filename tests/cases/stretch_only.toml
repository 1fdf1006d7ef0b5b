# Spec of the default amplifier on limits whose rows on the op, loop and slew benches are all stretch rows
design = "stretch_only"
topology = "two_stage_miller"
limits = "stretch_only.limits.toml"

[supply]
vdd_min = "3.0 V"
vdd_nom = "3.3 V"
vdd_max = "3.6 V"

[temperature]
min_c = -40
max_c = 125

[bench]
load = "5 pF"
reference_current = "10 uA"
common_mode = "1.2 V"
step_low = "0.4 V"
step_high = "1.4 V"
edge = "1 ns"
slope_from = 0.2
slope_to = 0.8
