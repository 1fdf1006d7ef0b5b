* stand-in of miller_opamp whose output on each slew edge crosses the band through feed-through and rebounds part of the way
.subckt miller_opamp inp inn out ibias vdd vss
* The defaults are the shallow rebound: each spike crosses both levels within 2 ns and turns back to only 0.1 V
* inside the far level (1.1 V rising, 0.7 V falling), then ramps at 5 V/us rising and 4 V/us falling. The edges
* start at 2 us and 10.001 us, as the slew bench's pulse with a 1 ns edge. rise_spike and fall_spike are the times
* from each edge to the spike's top (1.3 V and 0.5 V), and the rebound takes 2 ns more.
.param rise_rebound=1.1 fall_rebound=0.7 rise_spike=2n fall_spike=2n
Vout out vss pwl(0 0.4 2u 0.4 {2u+rise_spike} 1.3 {2u+rise_spike+2n} {rise_rebound}
+ {2u+rise_spike+2n+(1.4-rise_rebound)/5e6} 1.4
+ 10.001u 1.4 {10.001u+fall_spike} 0.5 {10.001u+fall_spike+2n} {fall_rebound}
+ {10.001u+fall_spike+2n+(fall_rebound-0.4)/4e6} 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
