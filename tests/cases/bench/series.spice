* 50 ohm from in to out and 2 pF from out to ground, so S11 follows the port at out
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in out 50
c1 out vss 2p
.ends
