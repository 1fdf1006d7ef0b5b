* op bench of @cell: unity-gain buffer at the common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vcm inp vss @vcm
* start the DC solution near the right state; some mismatch samples find a false one without it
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
