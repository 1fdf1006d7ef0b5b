* slew bench of @cell: unity-gain buffer on a step from @step_low V to @step_high V
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vstep inp vss pulse(@step_low @step_high 2u @edge @edge 8u 20u)
* start near the right DC state; without it ngspice put one mismatch sample of a trial sizing in a false state
.nodeset v(out)=@step_low
Xdut inp out out ibias vdd vss @cell
Cload out vss @load

.control
set num_threads=1
* a 5 ns step reads both slopes within 0.4% of a 0.5 ns one, at a tenth of the time
tran 5n 14u
meas tran low find v(out) at=1.9u > /dev/null
meas tran high find v(out) at=9.9u > /dev/null
let swing = high - low
let level_lo = low + @slope_from*swing
let level_hi = low + @slope_to*swing
meas tran rise_lo when v(out)=$&level_lo rise=1 > /dev/null
meas tran rise_hi when v(out)=$&level_hi rise=1 > /dev/null
meas tran fall_hi when v(out)=$&level_hi fall=1 > /dev/null
meas tran fall_lo when v(out)=$&level_lo fall=1 > /dev/null
let rise_v_per_us = (level_hi - level_lo)/(rise_hi - rise_lo)/1e6
let fall_v_per_us = (level_hi - level_lo)/(fall_lo - fall_hi)/1e6
print rise_v_per_us
print fall_v_per_us
.endc
