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
* a 5 ns step reads both slopes within 0.1% of a 0.5 ns one at 5 pF, at a tenth of the time (doc/signoff.rst)
tran 5n 14u
meas tran low find v(out) at=1.9u > /dev/null
meas tran high find v(out) at=9.9u > /dev/null
let swing = high - low
let level_lo = low + @slope_from*swing
let level_hi = low + @slope_to*swing

* Each edge runs from the first crossing of the near level to the last crossing of the far level, so that
* feed-through through Cc that overshoots both levels and rebounds reads as the slow slope that follows it.
meas tran rise_lo when v(out)=$&level_lo rise=1 from=2u to=10u > /dev/null
meas tran rise_hi when v(out)=$&level_hi cross=last from=2u to=10u > /dev/null
meas tran fall_hi when v(out)=$&level_hi fall=1 from=10u to=14u > /dev/null
meas tran fall_lo when v(out)=$&level_lo cross=last from=10u to=14u > /dev/null
let rise_v_per_us = (level_hi - level_lo)/(rise_hi - rise_lo)/1e6
let fall_v_per_us = (level_hi - level_lo)/(fall_lo - fall_hi)/1e6

* a slope that is negative or not below the input edge's own is not a slew rate
let edge_v_per_us = (@step_high - @step_low)/@edge/1e6
if rise_v_per_us <= 0 | rise_v_per_us >= edge_v_per_us
  echo "Error: slew bench: rising slope of $&rise_v_per_us V/us, outside 0 to $&edge_v_per_us V/us"
else
  print rise_v_per_us
end
if fall_v_per_us <= 0 | fall_v_per_us >= edge_v_per_us
  echo "Error: slew bench: falling slope of $&fall_v_per_us V/us, outside 0 to $&edge_v_per_us V/us"
else
  print fall_v_per_us
end
.endc
