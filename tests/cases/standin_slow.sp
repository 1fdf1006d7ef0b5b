* two-pole stand-in of miller_opamp, slew 0.3 V/us on both edges
.subckt miller_opamp inp inn out ibias vdd vss
.param gain1=100 r1=1e3 c1=1.8e-12 gm2=1e-5 rout=1e9 rin=1e10 irise=1.5e-6 ifall=1.5e-6 voffset=2e-3 vbase=0.9 isupply=120e-6

* input offset and loading
Voffset shifted inp dc {voffset}
Rin inn base {rin}

* first stage, fast pole
G1 vss first shifted inn {gain1/r1}
R1 first vss {r1}
C1 first vss {c1}

* second stage, slew clamp, dominant pole with the load
Bout vss out i = min(max(gm2*v(first, vss), -ifall), irise)
Rout out base {rout}
Vbase base vss dc {vbase}

* supply and bias
Isupply vdd vss dc {isupply}
Rbias vdd ibias 10e3
.ends
