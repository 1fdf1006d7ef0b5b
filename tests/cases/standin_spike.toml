# figures of standin_spike.sp on the slew bench at the conditions of specs/miller_opamp.toml
# Levels: 0.6 V and 1.2 V (20% and 80% of the 0.4 V to 1.4 V step).
# Rising: the spike crosses 0.6 V at 2 us + 2 ns x 0.2/0.9 = 2.000444 us, and the ramp
# 0.65 V + 5 V/us x (t - 2.004 us) crosses 1.2 V for the last time at 2.114 us, so 0.6 V / 113.556 ns.
# Falling: the spike crosses 1.2 V at 10.001 us + 2 ns x 0.2/0.9 = 10.001444 us, and the ramp
# 1.15 V - 4 V/us x (t - 10.005 us) crosses 0.6 V for the last time at 10.1425 us, so 0.6 V / 141.056 ns.
# A measure from the first crossing of each level reads the spikes, 0.6 V / 1.333 ns = 450 V/us.

[ramp]
rise_v_per_us = 5.0
fall_v_per_us = 4.0

[expected]
rise_v_per_us = 5.2838
fall_v_per_us = 4.2536
