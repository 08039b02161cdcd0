* matched input and v(out) = v(in) - 133.333 v(in)^3 from an ideal source
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 50
bout out vss v = v(in) - 133.3333333 * v(in) * v(in) * v(in)
.ends
