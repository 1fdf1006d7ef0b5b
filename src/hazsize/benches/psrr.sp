* psrr bench of @cell: unity-gain buffer with a signal on vdd, then on vss
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 dc 0 ac 0
Iref ibias vss @iref
* the input is held to ground, not to vss, so that a signal on vss reaches the inputs only through the amplifier
Vcm inp 0 @vcm
* start near the right DC state; without it ngspice put one mismatch sample of a trial sizing in a false state
.nodeset v(out)=@vcm
Xdut inp out out ibias vdd vss @cell
Cload out vss @load

.control
set num_threads=1
ac lin 1 @psrr_hz @psrr_hz
let psrr_vdd_db = -db(v(out))
* ngspice's db() floors a zero at about -319 dB, which is no ratio
if psrr_vdd_db gt @ratio_ceiling_db
  echo "Error: psrr bench: the output does not move with vdd ($&psrr_vdd_db dB)"
else
  print psrr_vdd_db
end
alter Vdd acmag=0
alter Vss acmag=1
ac lin 1 @psrr_hz @psrr_hz
let psrr_vss_db = -db(v(out))
if psrr_vss_db gt @ratio_ceiling_db
  echo "Error: psrr bench: the output does not move with vss ($&psrr_vss_db dB)"
else
  print psrr_vss_db
end
.endc
