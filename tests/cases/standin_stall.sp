* stand-in of miller_opamp whose output on each slew edge ramps into the band, stalls or creeps for 100 ns and ramps on
.subckt miller_opamp inp inn out ibias vdd vss
* The edges start at 2 us and 10.001 us, as the slew bench's pulse with a 1 ns edge. Both ramps run at 5 V/us
* rising and 4 V/us falling. Each stall starts at its level and moves at its creep speed (V/s) for 100 ns.
.param rise_stall=1.0 fall_stall=0.8 rise_creep=0 fall_creep=0
.param rise_end={rise_stall+100n*rise_creep} fall_end={fall_stall-100n*fall_creep}
.param rise_stop={2u+(rise_stall-0.4)/5e6} fall_stop={10.001u+(1.4-fall_stall)/4e6}
Vout out vss pwl(0 0.4 2u 0.4 {rise_stop} {rise_stall} {rise_stop+100n} {rise_end} {rise_stop+100n+(1.4-rise_end)/5e6} 1.4
+ 10.001u 1.4 {fall_stop} {fall_stall} {fall_stop+100n} {fall_end} {fall_stop+100n+(fall_end-0.4)/4e6} 0.4 14u 0.4)
Rin inn vss 1e8
Rinp inp vss 1e8

* supply and bias
Isupply vdd vss dc 120e-6
Rbias vdd ibias 10e3
.ends
