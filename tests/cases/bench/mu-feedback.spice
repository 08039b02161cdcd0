* a resistive pi, 300 ohm at in, 200 ohm at out and 500 ohm from in to out, with 40 mS from in into out, so S12 is not zero
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 300
r2 out vss 200
r3 in out 500
g1 out vss in vss 40m
.ends
