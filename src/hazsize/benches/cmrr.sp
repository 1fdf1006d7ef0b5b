* cmrr bench of @cell: unity-gain buffer with the common-mode source in series with both inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vcm inp vss dc @vcm ac 1
* start near the right DC state; without it ngspice put one mismatch sample of a trial sizing in a false state
.nodeset v(out)=@vcm
Xdut inp fb out ibias vdd vss @cell
Cload out vss @load

* The second source repeats the common-mode signal between out and inn, so the loop holds the DC point while both
* inputs move together, and v(out)/v(cm) is Acm/(1 + A), which is 1/CMRR.
Vrepeat fb out dc 0 ac 1

.control
set num_threads=1
ac lin 1 @cmrr_hz @cmrr_hz
let cmrr_db = -db(v(out))
* ngspice's db() floors a zero at about -319 dB, which is no ratio
if cmrr_db gt @ratio_ceiling_db
  echo "Error: cmrr bench: the output does not move with the common mode ($&cmrr_db dB)"
else
  print cmrr_db
end
.endc
