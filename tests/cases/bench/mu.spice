* unilateral: 100 ohm and 1 pF at in, ideal gain of 2 behind 150 ohm at out, so mu = 1 / |S22|
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 100
c1 in vss 1p
e1 a vss in vss 2
r2 a out 150
.ends
