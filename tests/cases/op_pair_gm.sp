* pair and mirror gm of @cell at the unity-gain buffer's operating point, one unit of each side
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vcm inp vss @vcm
.nodeset v(out)=@vcm
Xdut inp out out ibias vdd vss @cell
Cload out vss @load

.control
set num_threads=1
op
let gm1_unit = @m.xdut.xm2_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm3_unit = @m.xdut.xm4_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
print gm1_unit
print gm3_unit
.endc
