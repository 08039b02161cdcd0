* 50 ohm in series with 3 nH from in to ground, and out a noiseless copy of in
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in a 50
l1 a vss 3n
e1 out vss in vss 1
.ends
