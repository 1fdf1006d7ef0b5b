* linear stand-in of miller_opamp with common-mode and supply gain and a noisy input resistor
.subckt miller_opamp inp inn out ibias vdd vss
.param gain1=100 gcm=0.01 gsup=0.002 r1=1e3 c1=1.8e-12 gm2=1e-5 rout=1e7 rnoise=50e3 isupply=120e-6

* the resistor's thermal noise adds to the input
Rnoise inp shifted {rnoise}

* first stage: differential gain, half of the common-mode gain from each input, and the supply's
G1 vss first shifted inn {gain1/r1}
Gcm1 vss first shifted vss {gcm/(2*r1)}
Gcm2 vss first inn vss {gcm/(2*r1)}
Gsup vss first vdd vss {gsup/r1}
R1 first vss {r1}
C1 first vss {c1}

* second stage, dominant pole with the load
G2 vss out first vss {gm2}
Rout out vss {rout}

* supply and bias
Isupply vdd vss dc {isupply}
Rbias vdd ibias 10e3
.ends
