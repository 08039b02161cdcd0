* resistive: 1.86 mA from vdd, the probe node p at half the supply and out at half the supply
.subckt lna_top in out cf0 cf1 cf2 vdd vss
rin in vss 1k
rb vdd vss 1k
r1 vdd p 1k
r2 p vss 1k
r3 vdd out 10k
r4 out vss 10k
.ends
