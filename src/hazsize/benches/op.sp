* op bench of @cell: unity-gain buffer at the common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vcm inp vss @vcm
* start near the right DC state; without it ngspice put one mismatch sample of a trial sizing in a false state
.nodeset v(out)=@vcm
Xdut inp out out ibias vdd vss @cell
Cload out vss @load

.control
set num_threads=1
op
let idd_ua = -i(Vdd)*1e6
let vos_mv = (v(out)-v(inp))*1e3
print idd_ua
print vos_mv
.endc
