* as mu.spice, with cf0 at the supply adding 150 ohm from out to ground through a B source scaled by v(cf0)
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 100
c1 in vss 1p
e1 a vss in vss 2
r2 a out 150
badd out vss i = v(out) * v(cf0) / (1.2 * 150)
.ends
