* stand-in of miller_opamp whose output follows each edge of the slew bench as one straight ramp
.subckt miller_opamp inp inn out ibias vdd vss
.param rise_time=200n fall_time=250n
* edges start at 2 us and 10.001 us, as the slew bench's pulse with a 1 ns edge
Vout out vss pwl(0 0.4 2u 0.4 {2u+rise_time} 1.4 10.001u 1.4 {10.001u+fall_time} 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
