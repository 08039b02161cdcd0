* out carries a 10 MHz sine of 0.55m V amplitude on 0.6 V
.subckt lna_top in out cf0 cf1 cf2 vdd vss
rin in vss 1k
rb vdd vss 1k
r1 vdd p 1k
r2 p vss 1k
bout out vss v = 0.6 + 0.55m * sin(2 * pi * 10meg * time)
.ends
