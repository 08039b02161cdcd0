* 100 ohm from in to a 5 nH tank at out, resonant at 1.2 GHz with the bench's 200 fF load, the low band edge lowest
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in out 100
l1 out vss 5n
c1 out vss 3.318p
.ends
