* stand-in of miller_opamp whose output on each slew edge steps 0.1 V the wrong way, then ramps at half and at full speed
.subckt miller_opamp inp inn out ibias vdd vss
* The edges start at 2 us and 10.001 us, as the slew bench's pulse with a 1 ns edge. The rising output dips to
* 0.3 V, ramps at 2.5 V/us to 0.6 V and at 5 V/us to 1.4 V. The falling output kicks to 1.5 V, ramps at 2 V/us to
* 1.2 V and at 4 V/us to 0.4 V.
Vout out vss pwl(0 0.4 2u 0.4 2.002u 0.3 2.122u 0.6 2.282u 1.4
+ 10.001u 1.4 10.003u 1.5 10.153u 1.2 10.353u 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
