* op slopes of @cell: unity-gain buffer's offset against the common mode, and its output against vdd and vss
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vcm inp 0 @vcm
.nodeset v(out)=@vcm
Xdut inp out out ibias vdd vss @cell
Cload out vss @load
* the slopes are a few parts in 10^5, so the solution is held far tighter than the benches need
.options reltol=1e-9 vntol=1e-13 abstol=1e-18

.control
set num_threads=1
dc Vcm @vcm_low @vcm_high @span
let vos = v(out) - v(inp)
let vos_slope = (vos[1] - vos[0])/@span
print vos_slope

dc Vdd @vdd_low @vdd_high @span
let vdd_slope = (v(out)[1] - v(out)[0])/@span
print vdd_slope

dc Vss @vss_low @vss_high @span
let vss_slope = (v(out)[1] - v(out)[0])/@span
print vss_slope
.endc
