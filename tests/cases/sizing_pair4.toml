# Test record with 4 units on each side of the pair and 4 on each side of the mirror.
cell = "miller_opamp"

# input pair, listed apart so each side can be sized on its own
[M1]
unit_w_um = 12.5
l_um = 2.0
units = 4

[M2]
unit_w_um = 12.5
l_um = 2.0
units = 4

# M3 and M4, units on each side
[mirror]
unit_w_um = 10.0
l_um = 4.0
units = 4

# M8 is one unit, M5 is k5 units and M7 is k7 units
[bias]
unit_w_um = 10.0
l_um = 2.0
k5 = 4
k7 = 15

[M6]
unit_w_um = 7.5
l_um = 1.0
units = 5

# square MiM units in parallel
[Cc]
unit_side_um = 15.7
units = 4

[Rc]
w_um = 1.41
l_um = 2.5
