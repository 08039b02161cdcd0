* 100 ohm from in to out, and at out two series-resonant branches to ground:
* 10 ohm at 1 GHz inside the band and 1 ohm at 6.31 GHz outside it
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in out 100
r2 out a 10
l2 a b 10n
c2 b vss 2.533p
r3 out c 1
l3 c d 1n
c3 d vss 0.6366p
.ends
