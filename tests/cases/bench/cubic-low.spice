* the cubic source through 500 ohm into a 10 nH tank resonant at 1.06 GHz with the bench's 200 fF load
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 50
bcore a vss v = v(in) - 133.3333333 * v(in) * v(in) * v(in)
r2 a out 500
l1 out vss 10n
c1 out vss 2.0544p
.ends
