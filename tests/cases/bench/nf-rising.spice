* 50 ohm in series with 1 pF from in to ground, and out a noiseless copy of in
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in a 50
c1 a vss 1p
e1 out vss in vss 1
.ends
