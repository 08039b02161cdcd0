* 100 ohm from in to ground, S11 = 1/3 at every frequency
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 100
r2 out vss 1k
.ends
