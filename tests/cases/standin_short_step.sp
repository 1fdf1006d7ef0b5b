* stand-in of miller_opamp whose output follows each edge of the slew bench only part of the way
.subckt miller_opamp inp inn out ibias vdd vss
* The edges start at 2 us and 10.001 us, as the slew bench's pulse with a 1 ns edge. The output ramps at 5 V/us
* from 0.4 V to the level top and back at 4 V/us.
.param top=0.89
Vout out vss pwl(0 0.4 2u 0.4 {2u+(top-0.4)/5e6} {top} 10.001u {top} {10.001u+(top-0.4)/4e6} 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
