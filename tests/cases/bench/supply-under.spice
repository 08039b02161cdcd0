* the supply current, all of it in bload, steps by a factor of 1.04 at 2 us
.subckt lna_top in out cf0 cf1 cf2 vdd vss
rin in vss 1k
bload vdd vss i = 1.2m * (time > 2u ? 1.04 : 1)
bp p vss v = 0.6
bout out vss v = 0.6
.ends
