* two-pole stand-in of miller_opamp, phase margin near 45 deg
.subckt miller_opamp inp inn out ibias vdd vss
.param gain1=200 r1=1e3 c1=7.07e-12 gm2=5e-6 rout=2e7 rin=2e7 irise=30e-6 ifall=30e-6 voffset=-3e-3 vbase=1.5 isupply=80e-6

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
