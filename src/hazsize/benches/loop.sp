* loop bench of @cell: loop-gain probe in unity feedback, Tian's two AC runs
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss @iref
Vcm inp vss @vcm
* start near the right DC state; without it ngspice put one mismatch sample of a trial sizing in a false state
.nodeset v(out)=@vcm
Xdut inp fb out ibias vdd vss @cell
Cload out vss @load

* probe between the output and the inverting input, voltage in series and current into fb
Vprobe fb out dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
ac dec 50 0.1 1g
let vs_current = i(Vprobe)
let vs_voltage = v(fb)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 50 0.1 1g
let is_current = i(Vprobe)
let is_voltage = v(fb)
let cross = ac1.vs_current*is_voltage - ac1.vs_voltage*is_current
let loop_gain = -1/(1 - 1/(2*cross + ac1.vs_voltage + is_current))
let gain_db = db(loop_gain)
let margin = 180 + 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=0.1 > /dev/null
meas ac ugf_hz when gain_db=0 fall=1 > /dev/null
meas ac pm_deg find margin when gain_db=0 fall=1 > /dev/null
let ugf_mhz = ugf_hz/1e6
print dc_gain_db
print ugf_mhz
print pm_deg
.endc
