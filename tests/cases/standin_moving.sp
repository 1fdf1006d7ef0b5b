* stand-in of miller_opamp whose output is already rising when the slew bench samples its low level
.subckt miller_opamp inp inn out ibias vdd vss
* The rising output ramps at 0.8 V/us from 1.5 us, so it never rests before the rising edge's far level. The
* falling edge starts at 10.001 us, as the slew bench's pulse with a 1 ns edge, and ramps at 4 V/us.
Vout out vss pwl(0 0.4 1.5u 0.4 2.75u 1.4 10.001u 1.4 10.251u 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
