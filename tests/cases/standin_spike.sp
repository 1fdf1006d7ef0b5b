* stand-in of miller_opamp whose output on each edge of the slew bench overshoots both levels through feed-through, rebounds and then ramps slowly
.subckt miller_opamp inp inn out ibias vdd vss
* The times follow the slew bench's pulse (edges start at 2 us and 10.001 us for a 1 ns edge). Each spike
* crosses both measuring levels within 2 ns and rebounds to just inside the near level, as the committed
* block did at 100 fF. The ramps run at 5 V/us rising and 4 V/us falling.
Vout out vss pwl(0 0.4 2u 0.4 2.002u 1.3 2.004u 0.65 2.154u 1.4
+ 10.001u 1.4 10.003u 0.5 10.005u 1.15 10.1925u 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
