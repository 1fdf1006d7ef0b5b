* stand-in of miller_opamp whose output on each slew edge ramps past the step, rings back into the band and settles
.subckt miller_opamp inp inn out ibias vdd vss
* The edges start at 2 us and 10.001 us, as the slew bench's pulse with a 1 ns edge. The rising output ramps at
* 5 V/us to 1.5 V, rings back to 1.0 V and settles at 1.4 V. The falling output ramps at 4 V/us to 0.3 V, rings
* back to 0.8 V and settles at 0.4 V.
Vout out vss pwl(0 0.4 2u 0.4 2.22u 1.5 2.3u 1.0 2.36u 1.4
+ 10.001u 1.4 10.276u 0.3 10.35u 0.8 10.41u 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
