* noise bench of @cell: unity-gain buffer, output noise referred to the input source
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vcm inp vss dc @vcm ac 1
* start near the right DC state; without it ngspice put one mismatch sample of a trial sizing in a false state
.nodeset v(out)=@vcm
Xdut inp out out ibias vdd vss @cell
Cload out vss @load

.control
set num_threads=1
noise v(out) Vcm lin 1 @noise_hz @noise_hz
setplot noise1
let vn_1khz_nv = inoise_spectrum*1e9
if vn_1khz_nv le 0
  echo "Error: noise bench: input noise of $&vn_1khz_nv nV/rtHz"
else
  print vn_1khz_nv
end
.endc
