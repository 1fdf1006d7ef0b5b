# figures of standin_spike.sp on the slew bench at the conditions of specs/miller_opamp.toml
# Levels: 0.6 V and 1.2 V (20% and 80% of the 0.4 V to 1.4 V step), with the middle of the band at 0.9 V.
# Rising: the spike turns back at 0.65 V, in the near half of the band, so the ramp is read from
# 0.65 V + 0.2 x (1.4 V - 0.65 V) = 0.8 V to 1.2 V, where it runs at 5 V/us.
# Falling: the ramp starts at 1.15 V and is read from 1.15 V - 0.2 x (1.15 V - 0.4 V) = 1.0 V to 0.6 V, at 4 V/us.
# A measure from the first crossing of the near level to the last crossing of the far level reads 5.28 and
# 4.25 V/us, and one from the first crossings of both levels reads the spikes, 0.6 V / 1.333 ns = 450 V/us.

[expected]
rise_v_per_us = 5.0
fall_v_per_us = 4.0
