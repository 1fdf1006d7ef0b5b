* slew bench of @cell: unity-gain buffer on a step from @step_low V to @step_high V
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
* one step, since the period of 1 s outlasts the run
Vstep inp vss pulse(@step_low @step_high @step_delay @edge @edge @step_width 1)
* start near the right DC state; without it ngspice put one mismatch sample of a trial sizing in a false state
.nodeset v(out)=@step_low
Xdut inp out out ibias vdd vss @cell
Cload out vss @load

.control
set num_threads=1

* times from the pulse: each level is sampled, and each edge's window opens, 100 ns before an input edge
let rise_at = @step_delay
let fall_at = rise_at + @edge + @step_width
let rise_open = rise_at - 100n
let fall_open = fall_at - 100n
let stop = fall_at + @step_settle

* A 5 ns step reads the slopes at a 5 pF load within 0.2% of a 0.5 ns one in a tenth of the time, but an edge that
* crosses the band in 10 ns reads up to 6% low (Sign-off figures, Slew measurement).
tran 5n $&stop
meas tran low find v(out) at=$&rise_open > /dev/null
meas tran high find v(out) at=$&fall_open > /dev/null
let swing = high - low
let step = @step_high - @step_low
let level_lo = low + @slope_from*swing
let level_hi = low + @slope_to*swing
let level_mid = (level_lo + level_hi)/2
let least_read = (level_hi - level_lo)/10
let edge_v_per_us = step/@edge/1e6

* Each edge is read on its last ramp, since feed-through through Cc can carry the output into or across the band
* within a few ns, where it turns back or stalls before it slews. The ramp starts at the last turn before the far
* level's last crossing (under a tenth of the speed there) and is read from where the near level would sit had the
* step started at the turn, and it must cover a tenth of the band. A turn past the middle of the band after the
* output has passed the far level is read only when that pass came within half the time that the last ramp takes
* over the band, as feed-through does, and is refused otherwise, since ringing after the slew looks the same.
if swing lt step/2
  echo "Error: slew bench: the output steps by $&swing V, under half of the input's $&step V"
else
  let slope = deriv(v(out))

  * rising edge, which passes the far level by fall_open since high is sampled there
  meas tran rise_far when v(out)=$&level_hi cross=last from=$&rise_open to=$&fall_open > /dev/null
  meas tran rise_first when v(out)=$&level_hi cross=1 from=$&rise_open to=$&fall_open > /dev/null
  meas tran rise_far_slope find slope at=$&rise_far > /dev/null
  let rise_still = rise_far_slope/10
  meas tran rise_turn when slope=$&rise_still cross=last from=$&rise_open to=$&rise_far > /dev/null
  meas tran rise_turn_v find v(out) at=$&rise_turn > /dev/null
  let rise_near = rise_turn_v + @slope_from*(high - rise_turn_v)
  if rise_near lt level_lo
    let rise_near = level_lo
  end
  if level_hi - rise_near lt least_read
    echo "Error: slew bench: the rising output's last ramp starts at $&rise_turn_v V, too close to $&level_hi V"
  else
    meas tran rise_from when v(out)=$&rise_near rise=1 from=$&rise_turn to=$&rise_far > /dev/null
    let rise_v_per_us = (level_hi - rise_near)/(rise_far - rise_from)/1e6
    * a slope that is negative or not below the input edge's own is not a slew rate
    if rise_v_per_us le 0 | rise_v_per_us ge edge_v_per_us
      echo "Error: slew bench: rising slope of $&rise_v_per_us V/us, outside 0 to $&edge_v_per_us V/us"
    else
      let rise_feed_through = (level_hi - level_lo)/rise_v_per_us/2e6
      if rise_turn_v gt level_mid & rise_first lt rise_turn & rise_first - rise_at ge rise_feed_through
        echo "Error: slew bench: the rising output passes $&level_hi V and turns back to $&rise_turn_v V before its last ramp"
      else
        print rise_v_per_us
      end
    end
  end

  * falling edge, which must end the run past the far level
  meas tran fall_end find v(out) at=$&stop > /dev/null
  if fall_end ge level_lo
    echo "Error: slew bench: the falling output ends the run at $&fall_end V, above $&level_lo V"
  else
    meas tran fall_far when v(out)=$&level_lo cross=last from=$&fall_open to=$&stop > /dev/null
    meas tran fall_first when v(out)=$&level_lo cross=1 from=$&fall_open to=$&stop > /dev/null
    meas tran fall_far_slope find slope at=$&fall_far > /dev/null
    let fall_still = fall_far_slope/10
    meas tran fall_turn when slope=$&fall_still cross=last from=$&fall_open to=$&fall_far > /dev/null
    meas tran fall_turn_v find v(out) at=$&fall_turn > /dev/null
    let fall_near = fall_turn_v - (1 - @slope_to)*(fall_turn_v - low)
    if fall_near gt level_hi
      let fall_near = level_hi
    end
    if fall_near - level_lo lt least_read
      echo "Error: slew bench: the falling output's last ramp starts at $&fall_turn_v V, too close to $&level_lo V"
    else
      meas tran fall_from when v(out)=$&fall_near fall=1 from=$&fall_turn to=$&fall_far > /dev/null
      let fall_v_per_us = (fall_near - level_lo)/(fall_far - fall_from)/1e6
      if fall_v_per_us le 0 | fall_v_per_us ge edge_v_per_us
        echo "Error: slew bench: falling slope of $&fall_v_per_us V/us, outside 0 to $&edge_v_per_us V/us"
      else
        let fall_feed_through = (level_hi - level_lo)/fall_v_per_us/2e6
        if fall_turn_v lt level_mid & fall_first lt fall_turn & fall_first - fall_at ge fall_feed_through
          echo "Error: slew bench: the falling output passes $&level_lo V and turns back to $&fall_turn_v V before its last ramp"
        else
          print fall_v_per_us
        end
      end
    end
  end
end
.endc
