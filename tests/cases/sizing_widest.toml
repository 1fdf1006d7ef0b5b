# Test record at the top of the optimizer's search space: every unit 15 um wide, the most units of the pair, the
# mirror, M6 and Cc, k5 at its cap, 40 units of k7 and the longest Rc.
cell = "miller_opamp"

# input pair, in two rows of 20 units and their dummies
[M1]
unit_w_um = 15.0
l_um = 4.0
units = 20

[M2]
unit_w_um = 15.0
l_um = 4.0
units = 20

# M3 and M4, units on each side
[mirror]
unit_w_um = 15.0
l_um = 6.0
units = 8

# M8 is one unit, M5 is k5 units and M7 is k7 units
[bias]
unit_w_um = 15.0
l_um = 4.0
k5 = 8
k7 = 40

[M6]
unit_w_um = 15.0
l_um = 2.0
units = 16

# square MiM units in parallel
[Cc]
unit_side_um = 15.7
units = 8

[Rc]
w_um = 1.41
l_um = 8.0
